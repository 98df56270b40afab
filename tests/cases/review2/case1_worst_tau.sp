* case1_worst_tau.sp -- rumble-couple, second plan review, case 1
* Worst coupled delay versus aggressor time tau (opposite direction).
*
* Victim: ideal step at t0 through Rv into Cg + Cc, T = Rv*(Cg+Cc) = 50 ps.
* Aggressor: 1 ps falling ramp through 10 ohm, 50 % point at t0 + tau.
* Two copies share the sources:
*   true   : Cc = 15.35 fF, kick on a quiet victim ~ 0.30 VDD (210 mV)
*   calc   : Cc = 13.87 fF, kick ~ 20 mV lower; stands in for a calculator
*            whose kick is 20 mV low (within the tolerance the case
*            takes the plan to allow)
* Both have Cg + Cc = 50 fF, so both have T = 50 ps.
* Delay = victim input 50 % to the LAST 50 % crossing of the victim.
* tau is swept by count: 241 steps of 0.5 ps from 0 to 120 ps.
* .tran max step 0.2 ps = 1/5 of the 1 ps edges.
* hand_* lines: ideal kick k*VDD at tau decaying with T, k from the
* measured quiet-victim kick; worst delay = worst tau = T ln(1/(0.5-k)).
* Ideal elements only; VDD = 0.7 V.

.param vdd=0.7 t0=20p tau=0 tedge=1p
.param rv=1k cctrue=15.35f cccalc=13.87f ctot=50f ra=10 cga=5f

Vin  vin  0 PWL(0 0 {t0-tedge/2} 0 {t0+tedge/2} {vdd})
Vagg ain  0 PWL(0 {vdd} {t0+tau-tedge/2} {vdd} {t0+tau+tedge/2} 0)

* true coupling, switching victim and quiet victim
Rvt  vin  vt  {rv}
Cgt  vt   0   {ctot-cctrue}
Cct  vt   at  {cctrue}
Rat  ain  at  {ra}
Cat  at   0   {cga}
Rqt  0    qt  {rv}
Cgqt qt   0   {ctot-cctrue}
Ccqt qt   aqt {cctrue}
Raqt ain  aqt {ra}
Caqt aqt  0   {cga}

* calculator stand-in (kick 20 mV low), switching and quiet victim
Rvc  vin  vc  {rv}
Cgc  vc   0   {ctot-cccalc}
Ccc  vc   ac  {cccalc}
Rac  ain  ac  {ra}
Cac  ac   0   {cga}
Rqc  0    qc  {rv}
Cgqc qc   0   {ctot-cccalc}
Ccqc qc   aqc {cccalc}
Raqc ain  aqc {ra}
Caqc aqc  0   {cga}

.control
set num_threads=1
let vdd = 0.7
let tconst = 50e-12
let n = 241
let dtau = 0.5e-12
let taus = vector(n)*dtau
let dtrue = vector(n)
let dcalc = vector(n)
let ktrue = 0
let kcalc = 0
let i = 0
while i < n
  let x = taus[i]
  alterparam tau = $&x
  reset
  tran 1p 200p 0 0.2p
  meas tran dt trig v(vin) val=0.35 rise=1 targ v(vt) val=0.35 rise=last
  meas tran dc trig v(vin) val=0.35 rise=1 targ v(vc) val=0.35 rise=last
  meas tran kt min v(qt)
  meas tran kc min v(qc)
  let dtrue[i] = dt
  let dcalc[i] = dc
  if i = 0
    let ktrue = -kt
    let kcalc = -kc
  end
  destroy all
  let i = i + 1
end

* largest last-crossing delay of each copy, and where
let it = 0
let ic = 0
let i = 0
while i < n
  if dtrue[i] > dtrue[it]
    let it = i
  end
  if dcalc[i] > dcalc[ic]
    let ic = i
  end
  let i = i + 1
end
let icn = ic + 1

* hand calculation: ideal kick k*VDD at tau, decaying with T
let k = ktrue/vdd
let kk = kcalc/vdd
let h_tau_true = tconst*ln(1/(0.5-k))
let h_tau_calc = tconst*ln(1/(0.5-kk))
let h_d_at_calc = tconst*ln(2*(1+k*exp(h_tau_calc/tconst)))
let h_d_after = tconst*ln(2)

let o_kt = ktrue*1e3
let o_kc = kcalc*1e3
let o_k = k
let o_tt = taus[it]*1e12
let o_dt = dtrue[it]*1e12
let o_dtT = dtrue[it]/tconst
let o_tc = taus[ic]*1e12
let o_dc = dcalc[ic]*1e12
let o_dcT = dcalc[ic]/tconst
let o_dtc = dtrue[ic]*1e12
let o_dtcT = dtrue[ic]/tconst
let o_err = 100*(dtrue[ic]-dcalc[ic])/dtrue[ic]
let o_short = 100*(dtrue[it]-dcalc[ic])/dtrue[it]
let o_gap = (dtrue[it]-dcalc[ic])*1e12
let o_tn = taus[icn]*1e12
let o_dcn = dcalc[icn]*1e12
let o_dcnT = dcalc[icn]/tconst
let o_dtn = dtrue[icn]*1e12
let o_dtnT = dtrue[icn]/tconst
let o_errn = 100*(dtrue[icn]-dcalc[icn])/dtrue[icn]
let o_d0 = dtrue[0]*1e12
let o_dend = dtrue[n-1]*1e12
let o_htt = h_tau_true*1e12
let o_htc = h_tau_calc*1e12
let o_hdc = h_d_at_calc*1e12
let o_hda = h_d_after*1e12
let o_hshort = 100*(h_tau_true-h_tau_calc)/h_tau_true
let o_httT = h_tau_true/tconst
let o_htcT = h_tau_calc/tconst
let o_hdcT = h_d_at_calc/tconst
let o_herr = 100*(h_d_at_calc-h_tau_calc)/h_d_at_calc
let h_d_next = tconst*ln(2*(1+k*exp(taus[icn]/tconst)))
let o_hdn = h_d_next*1e12
let o_hdnT = h_d_next/tconst
let o_hdaT = h_d_after/tconst
* kick shortfall that makes the worst delay 5 % short of the true worst
let k5 = 0.5 - exp(-0.95*h_tau_true/tconst)
let o_hk5 = (k-k5)*vdd*1e3

echo "sweep_steps = $&n"
echo "sweep_step_ps = 0.5"
echo "T_ps = 50"
echo "kick_true_mV = $&o_kt"
echo "kick_calc_mV = $&o_kc"
echo "kick_true_over_vdd = $&o_k"
echo "true_delay_at_tau0_ps = $&o_d0"
echo "true_worst_tau_ps = $&o_tt"
echo "true_worst_delay_ps = $&o_dt"
echo "true_worst_delay_over_T = $&o_dtT"
echo "calc_worst_tau_ps = $&o_tc"
echo "calc_worst_delay_ps = $&o_dc"
echo "calc_worst_delay_over_T = $&o_dcT"
echo "true_delay_at_calc_tau_ps = $&o_dtc"
echo "true_delay_at_calc_tau_over_T = $&o_dtcT"
echo "diff_at_calc_tau_pct = $&o_err"
echo "sdf_max_short_pct = $&o_short"
echo "max_to_max_gap_ps = $&o_gap"
echo "next_step_tau_ps = $&o_tn"
echo "next_step_calc_delay_ps = $&o_dcn"
echo "next_step_calc_delay_over_T = $&o_dcnT"
echo "next_step_true_delay_ps = $&o_dtn"
echo "next_step_true_delay_over_T = $&o_dtnT"
echo "next_step_diff_pct = $&o_errn"
echo "true_delay_at_tau120_ps = $&o_dend"
echo "hand_true_worst_tau_ps = $&o_htt"
echo "hand_true_worst_delay_over_T = $&o_httT"
echo "hand_calc_worst_tau_ps = $&o_htc"
echo "hand_calc_worst_delay_over_T = $&o_htcT"
echo "hand_true_delay_at_calc_tau_ps = $&o_hdc"
echo "hand_true_delay_at_calc_tau_over_T = $&o_hdcT"
echo "hand_diff_at_calc_tau_pct = $&o_herr"
echo "hand_next_step_true_delay_ps = $&o_hdn"
echo "hand_next_step_true_delay_over_T = $&o_hdnT"
echo "hand_delay_after_drop_ps = $&o_hda"
echo "hand_delay_after_drop_over_T = $&o_hdaT"
echo "hand_sdf_max_short_pct = $&o_hshort"
echo "hand_kick_low_for_5pct_short_mV = $&o_hk5"
.endc
.end
