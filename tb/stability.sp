Phase margin of the current-to-voltage loop, Tian's double injection

.include circuits/energy_unit.spice

Vdd vdd 0 {vdd}

* The loop is broken between the OTA output (ota) and the feedback and load side (vout).
* Vprobe carries the voltage injection and Iprobe the current injection.

* idle, each summing input at its own 10 nA bias
Vcm_idle vcm_src_idle 0 1.5
Rcm_idle vcm_src_idle vcm_idle 50k
Xcvcm_idle vcm_idle 0 cap_cmim w=20u l=20u
Iref_idle vdd iref_idle 100n
Rref_idle vdd iref_idle 100meg
Cref_idle vdd iref_idle 0.5p
Xbias_idle vdd 0 iref_idle u1_idle u2_idle u3_idle u4_idle u5_idle u6_idle u7_idle u8_idle u9_idle
+ ib_sum_idle ib_iv_idle bias_bank
* channel bias outputs, returned to vdd
Vunused_idle_1 vdd u1_idle 0
Vunused_idle_2 vdd u2_idle 0
Vunused_idle_3 vdd u3_idle 0
Vunused_idle_4 vdd u4_idle 0
Vunused_idle_5 vdd u5_idle 0
Vunused_idle_6 vdd u6_idle 0
Vunused_idle_7 vdd u7_idle 0
Vunused_idle_8 vdd u8_idle 0
Vunused_idle_9 vdd u9_idle 0
Xsum_idle vdd 0 s_a_idle s_b_idle s_c_idle isum_idle ib_sum_idle vcm_idle sum_mirror
Xota_idle vdd 0 vcm_idle isum_idle ota_idle ib_iv_idle iv_ota
Vprobe_idle vout_idle ota_idle dc 0 ac 1
Iprobe_idle 0 ota_idle dc 0 ac 0
Xrf_idle 0 vout_idle isum_idle iv_feedback
Xload_idle vout_idle 0 cap_cmim w=25.8u l=25.8u
Xw_isum_idle isum_idle 0 cparasitic c=15f
Xw_vout_idle vout_idle 0 cparasitic c=10f
Xw_vcm_idle vcm_idle 0 cparasitic c=30f

* mid-scale, 35 nA per channel
Vcm_mid vcm_src_mid 0 1.5
Rcm_mid vcm_src_mid vcm_mid 50k
Xcvcm_mid vcm_mid 0 cap_cmim w=20u l=20u
Iref_mid vdd iref_mid 100n
Rref_mid vdd iref_mid 100meg
Cref_mid vdd iref_mid 0.5p
Xbias_mid vdd 0 iref_mid u1_mid u2_mid u3_mid u4_mid u5_mid u6_mid u7_mid u8_mid u9_mid
+ ib_sum_mid ib_iv_mid bias_bank
* channel bias outputs, returned to vdd
Vunused_mid_1 vdd u1_mid 0
Vunused_mid_2 vdd u2_mid 0
Vunused_mid_3 vdd u3_mid 0
Vunused_mid_4 vdd u4_mid 0
Vunused_mid_5 vdd u5_mid 0
Vunused_mid_6 vdd u6_mid 0
Vunused_mid_7 vdd u7_mid 0
Vunused_mid_8 vdd u8_mid 0
Vunused_mid_9 vdd u9_mid 0
Isa_mid vdd s_a_mid 25n
Isb_mid vdd s_b_mid 25n
Isc_mid vdd s_c_mid 25n
Xsum_mid vdd 0 s_a_mid s_b_mid s_c_mid isum_mid ib_sum_mid vcm_mid sum_mirror
Xota_mid vdd 0 vcm_mid isum_mid ota_mid ib_iv_mid iv_ota
Vprobe_mid vout_mid ota_mid dc 0 ac 1
Iprobe_mid 0 ota_mid dc 0 ac 0
Xrf_mid 0 vout_mid isum_mid iv_feedback
Xload_mid vout_mid 0 cap_cmim w=25.8u l=25.8u
Xw_isum_mid isum_mid 0 cparasitic c=15f
Xw_vout_mid vout_mid 0 cparasitic c=10f
Xw_vcm_mid vcm_mid 0 cparasitic c=30f
.options method=gear reltol=1e-4

.control
op
let vout_idle = v(vout_idle) - v(vcm_idle)
let vout_mid = v(vout_mid) - v(vcm_mid)
echo "vout_idle_v = $&vout_idle"
echo "vout_mid_v = $&vout_mid"

* voltage injection, then current injection
ac dec 40 1 100meg
alter vprobe_idle acmag=0
alter vprobe_mid acmag=0
alter iprobe_idle acmag=1
alter iprobe_mid acmag=1
ac dec 40 1 100meg

let pm_worst = 1000
let ugf_worst = 0
foreach tag idle mid
  * double-injection loop gain
  let tv = -ac1.v(ota_$tag)/ac1.v(vout_$tag)
  let ifw = -ac2.vprobe_{$tag}#branch
  let ti = (1 - ifw)/ifw
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac unity_gain_{$tag}_hz when loop_db=0
  meas ac phase_{$tag}_deg find loop_ph at=unity_gain_{$tag}_hz
  let pm = 180 + phase_{$tag}_deg
  let low_db = loop_db[0]
  echo "phase_margin_{$tag}_deg = $&pm"
  echo "loop_gain_1hz_{$tag}_db = $&low_db"
  if pm < pm_worst
    let pm_worst = pm
    let ugf_worst = unity_gain_{$tag}_hz
  end
end
echo "phase_margin_deg = $&pm_worst"
echo "unity_gain_hz = $&ugf_worst"
rusage all
.endc
.end
