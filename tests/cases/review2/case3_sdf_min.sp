* case3_sdf_min.sp -- rumble-couple, second plan review, case 3
* Smallest coupled delay versus aggressor time tau (same direction).
*
* Victim: ideal step at t0 through Rv into Cg + Cc, T = Rv*(Cg+Cc) = 50 ps.
* Aggressor: 1 ps rising ramp through 10 ohm, 50 % point at t0 + tau.
* Cc = 15.35 fF: kick on a quiet victim ~ 0.30 VDD (210 mV), measured below.
* Delay = victim input 50 % to the last 50 % crossing of the victim.
* tau is swept by count: 141 steps of 0.5 ps from -20 ps to +50 ps.
* .tran max step 0.2 ps = 1/5 of the 1 ps edges.
* hand_* lines: ideal kick k*VDD at tau decaying with T, k from the
* measured quiet-victim kick: delay T ln(2(1 - k e^(tau/T))) until the kick
* itself crosses 50 %, so the smallest delay is T ln(1/(0.5+k)) at that tau.
* Ideal elements only; VDD = 0.7 V.

.param vdd=0.7 t0=40p tau=0 tedge=1p
.param rv=1k cc=15.35f ctot=50f ra=10 cga=5f

Vin  vin  0 PWL(0 0 {t0-tedge/2} 0 {t0+tedge/2} {vdd})
Vagg ain  0 PWL(0 0 {t0+tau-tedge/2} 0 {t0+tau+tedge/2} {vdd})

* switching victim
Rv   vin  v   {rv}
Cg   v    0   {ctot-cc}
Cc   v    a   {cc}
Ra   ain  a   {ra}
Ca   a    0   {cga}
* quiet victim (same aggressor edge), to measure the kick
Rq   0    q   {rv}
Cgq  q    0   {ctot-cc}
Ccq  q    aq  {cc}
Raq  ain  aq  {ra}
Caq  aq   0   {cga}

.control
set num_threads=1
let vdd = 0.7
let tconst = 50e-12
let n = 141
let dtau = 0.5e-12
let tau0 = -20e-12
let taus = tau0 + vector(n)*dtau
let d = vector(n)
let kick = 0
let i = 0
while i < n
  let x = taus[i]
  alterparam tau = $&x
  reset
  tran 1p 200p 0 0.2p
  meas tran dd trig v(vin) val=0.35 rise=1 targ v(v) val=0.35 rise=last
  meas tran kq max v(q)
  let d[i] = dd
  if i = 0
    let kick = kq
  end
  destroy all
  let i = i + 1
end

* delay at simultaneous switching (tau = 0), smallest and largest delay
let iz = -tau0/dtau
let imin = 0
let imax = 0
let i = 0
while i < n
  if d[i] < d[imin]
    let imin = i
  end
  if d[i] > d[imax]
    let imax = i
  end
  let i = i + 1
end

* hand calculation: ideal kick k*VDD at tau, decaying with T
let k = kick/vdd
let h_d0 = tconst*ln(2*(1-k))
let h_tmin = tconst*ln(1/(0.5+k))
let h_quiet = tconst*ln(2)
* same with k = Cc/(Cg+Cc), the charge the aggressor edge injects
let kq = 15.35/50
let h_d0q = tconst*ln(2*(1-kq))

let o_k = kick*1e3
let o_kv = k
let o_tz = taus[iz]*1e12
let o_d0 = d[iz]*1e12
let o_d0T = d[iz]/tconst
let o_tmin = taus[imin]*1e12
let o_dmin = d[imin]*1e12
let o_dminT = d[imin]/tconst
let o_diff = (d[iz]-d[imin])*1e12
let o_tmax = taus[imax]*1e12
let o_dmax = d[imax]*1e12
let o_dfirst = d[0]*1e12
let o_dlast = d[n-1]*1e12
let o_hd0 = h_d0*1e12
let o_htmin = h_tmin*1e12
let o_hdiff = (h_d0-h_tmin)*1e12
let o_hq = h_quiet*1e12
let o_hd0q = h_d0q*1e12
let o_hd0T = h_d0/tconst
let o_htminT = h_tmin/tconst

echo "sweep_steps = $&n"
echo "sweep_step_ps = 0.5"
echo "T_ps = 50"
echo "kick_mV = $&o_k"
echo "kick_over_vdd = $&o_kv"
echo "check_tau_zero_ps = $&o_tz"
echo "delay_simultaneous_ps = $&o_d0"
echo "delay_simultaneous_over_T = $&o_d0T"
echo "min_delay_tau_ps = $&o_tmin"
echo "min_delay_ps = $&o_dmin"
echo "min_delay_over_T = $&o_dminT"
echo "sdf_min_too_long_ps = $&o_diff"
echo "max_delay_tau_ps = $&o_tmax"
echo "max_delay_ps = $&o_dmax"
echo "delay_at_tau_m20_ps = $&o_dfirst"
echo "delay_at_tau_p50_ps = $&o_dlast"
echo "hand_delay_simultaneous_ps = $&o_hd0"
echo "hand_delay_simultaneous_over_T = $&o_hd0T"
echo "hand_delay_simultaneous_ccratio_ps = $&o_hd0q"
echo "hand_min_delay_tau_ps = $&o_htmin"
echo "hand_min_delay_ps = $&o_htmin"
echo "hand_min_delay_over_T = $&o_htminT"
echo "hand_sdf_min_too_long_ps = $&o_hdiff"
echo "hand_quiet_delay_ps = $&o_hq"
.endc
.end
