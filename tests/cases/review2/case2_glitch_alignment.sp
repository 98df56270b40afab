* case2_glitch_alignment.sp -- rumble-couple, second plan review, case 2
* Glitch on a quiet middle line versus the relative switching time of its
* two neighbours.
*
* Victim: middle line held low by its driver, Rv = 400 ohm, to ground.
* Aggressors: each driver is a Thevenin model, a ramp whose 50 % point lags
* the driver's input by the cell delay, behind the driver resistance.
*   aggressor 1: cell delay  5 ps, output ramp  8 ps, Rd1 = 100 ohm
*   aggressor 2: cell delay 41 ps, output ramp 12 ps, Rd2 = 200 ohm
*   (a weaker driver with a slower input slew: its edge comes later)
* Aggressor 1 input switches at t0, aggressor 2 input at t0 + s.
* Three copies of the bus share the sources: both aggressors (vb), only
* aggressor 1 (v1), only aggressor 2 (v2).
* s is swept by count: 121 steps of 1 ps from -80 ps to +40 ps.
* .tran max step 1 ps = 1/8 of the fastest (8 ps) aggressor edge.
* hand_* lines: the bus is linear, so the summed bump is the sum of the
* single bumps; its largest peak is the sum of their peaks, reached when
* aggressor 2 switches earlier by the separation of their peaks.
* Ideal elements only; VDD = 0.7 V; glitch limit 30 % of VDD = 210 mV.

.param vdd=0.7 t0=100p s=0
.param d1=5p r1=8p d2=41p r2=12p
.param rd1=100 rd2=200 rv=400 cc1=10.55f cc2=13.2f cgv=22f ca1=10f ca2=10f

V1 i1 0 PWL(0 0 {t0+d1-r1/2} 0 {t0+d1+r1/2} {vdd})
V2 i2 0 PWL(0 0 {t0+s+d2-r2/2} 0 {t0+s+d2+r2/2} {vdd})

.subckt bus ain1 ain2 v
Rd1 ain1 a1 {rd1}
Ca1 a1   0  {ca1}
Cc1 a1   v  {cc1}
Rd2 ain2 a2 {rd2}
Ca2 a2   0  {ca2}
Cc2 a2   v  {cc2}
Rv  v    0  {rv}
Cgv v    0  {cgv}
.ends

Xb i1 i2 vb bus
X1 i1 0  v1 bus
X2 0  i2 v2 bus

.control
set num_threads=1
let vdd = 0.7
let limit = 0.3*vdd
let n = 121
let ds = 1e-12
let s0 = -80e-12
let svals = s0 + vector(n)*ds
let pk = vector(n)
let p1 = 0
let p2 = 0
let w1 = 0
let w2 = 0
let tp1 = 0
let tp2 = 0
let iz = -s0/ds
let i = 0
while i < n
  let x = svals[i]
  alterparam s = $&x
  reset
  tran 1p 300p 0 1p
  meas tran pb max v(vb)
  let pk[i] = pb
  if i = iz
    * single-aggressor bumps with the inputs switched together
    meas tran m1 max v(v1)
    meas tran m2 max v(v2)
    let h1 = m1/2
    let h2 = m2/2
    meas tran a1 when v(v1)=h1 rise=1
    meas tran b1 when v(v1)=h1 fall=1
    meas tran a2 when v(v2)=h2 rise=1
    meas tran b2 when v(v2)=h2 fall=1
    * time of each peak: index of the largest sample
    let u1 = v(v1)
    let u2 = v(v2)
    let tt = time
    let nt = length(tt)
    let j1 = 0
    let j2 = 0
    let j = 0
    while j < nt
      if u1[j] > u1[j1]
        let j1 = j
      end
      if u2[j] > u2[j2]
        let j2 = j
      end
      let j = j + 1
    end
    let q1 = tt[j1]
    let q2 = tt[j2]
    let p1 = m1
    let p2 = m2
    let w1 = b1-a1
    let w2 = b2-a2
    let tp1 = q1
    let tp2 = q2
  end
  destroy all
  let i = i + 1
end

let ib = 0
let i = 0
while i < n
  if pk[i] > pk[ib]
    let ib = i
  end
  let i = i + 1
end

let o_p1 = p1*1e3
let o_p2 = p2*1e3
let o_w1 = w1*1e12
let o_w2 = w2*1e12
let o_sep = (tp2-tp1)*1e12
let o_pz = pk[iz]*1e3
let o_sb = svals[ib]*1e12
let o_pb = pk[ib]*1e3
let o_lim = limit*1e3
let o_hsum = (p1+p2)*1e3
let o_hs = -o_sep
let o_pfirst = pk[0]*1e3
let o_plast = pk[n-1]*1e3

echo "sweep_steps = $&n"
echo "sweep_step_ps = 1"
echo "glitch_limit_mV = $&o_lim"
echo "bump1_alone_peak_mV = $&o_p1"
echo "bump1_alone_fwhm_ps = $&o_w1"
echo "bump2_alone_peak_mV = $&o_p2"
echo "bump2_alone_fwhm_ps = $&o_w2"
echo "peak_separation_inputs_together_ps = $&o_sep"
echo "sum_peak_inputs_together_mV = $&o_pz"
echo "worst_relative_switch_ps = $&o_sb"
echo "sum_peak_worst_mV = $&o_pb"
echo "sum_peak_at_s_m80_mV = $&o_pfirst"
echo "sum_peak_at_s_p40_mV = $&o_plast"
echo "hand_worst_relative_switch_ps = $&o_hs"
echo "hand_sum_peak_aligned_mV = $&o_hsum"
.endc
.end
