Bias bank output currents with PMOS diode loads

.include circuits/bias_bank.spice

Vdd vdd 0 {vdd}

* 100 nA reference with its source impedance
Iref vdd iref 100n
Rref vdd iref 100meg
Cref vdd iref 0.5p

Xbias vdd 0 iref ib_gm_a ib_cmp_a ib_rec_a ib_gm_b ib_cmp_b ib_rec_b ib_gm_c ib_cmp_c ib_rec_c
+ ib_sum ib_iv bias_bank

* local PMOS diodes, each through an ammeter
V1 vdd s1 0
XD1 ib_gm_a ib_gm_a s1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V2 vdd s2 0
XD2 ib_cmp_a ib_cmp_a s2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V3 vdd s3 0
XD3 ib_rec_a ib_rec_a s3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V4 vdd s4 0
XD4 ib_gm_b ib_gm_b s4 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V5 vdd s5 0
XD5 ib_cmp_b ib_cmp_b s5 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V6 vdd s6 0
XD6 ib_rec_b ib_rec_b s6 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V7 vdd s7 0
XD7 ib_gm_c ib_gm_c s7 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V8 vdd s8 0
XD8 ib_cmp_c ib_cmp_c s8 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V9 vdd s9 0
XD9 ib_rec_c ib_rec_c s9 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V10 vdd s10 0
XD10 ib_sum ib_sum s10 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
V11 vdd s11 0
XD11 ib_iv ib_iv s11 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 trtol=1 rshunt=1e13

.control
* the corner supply first, then both ends of the range
foreach mv 0 3000 3600
  set tag = corner
  if $mv > 0
    set tag = at{$mv}mv
    let supply = $mv/1000
    alter vdd dc=$&supply
  end
  op
  let imin = v1#branch
  let imax = v1#branch
  foreach k 2 3 4 5 6 7 8 9 10 11
    let ik = v{$k}#branch
    if ik < imin
      let imin = ik
    end
    if ik > imax
      let imax = ik
    end
  end
  let imin_na = imin*1e9
  let imax_na = imax*1e9
  let isup_na = -vdd#branch*1e9
  let drop = v(vdd) - v(iref)
  echo "iout_min_{$tag}_na = $&imin_na"
  echo "iout_max_{$tag}_na = $&imax_na"
  echo "supply_{$tag}_na = $&isup_na"
  echo "pin_drop_{$tag}_v = $&drop"
end

let sens = 100*(op3.v11#branch - op2.v11#branch)/op1.v11#branch/0.6
echo "supply_sensitivity_pct_per_v = $&sens"
.endc
.end
