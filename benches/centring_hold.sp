bobbridge window stores over a long hold, and comparator delay
* ----------------------------------------------------------------------------
* centring_hold.sp    threshold droop over 1 ms and delay at 0.29 mV/ns
* ----------------------------------------------------------------------------

.param tclk  = {1/16.384e6}
.param slow  = 0.02e6
.param fast  = 0.29e6
.param near  = 3m
.param t1    = 4.1u
.param t2    = 5.4u
.param t3    = 6.7u
.param t4    = 7.6u
.param t5    = 1004.1u
.param t6    = 1005.4u
.param tend  = 1006.7u

* ----------------------------------------------------------------------------
* Supply, bias and thresholds
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

XBIAS  vdd 0 iref iptat vbp vbpc itail ip_ota in_ota in_int ip_cmp in_cmp
+      vzero in_thr in_dly bb_bias
XTHR   vdd 0 vzero vth_hi vth_lo in_thr bb_threshold

* ----------------------------------------------------------------------------
* X on the replica level and VINT from X, both through 1 kOhm
* ----------------------------------------------------------------------------

* Each segment ramps VINT from X at 0.37 mV/ns to 3 mV short of the stored
* window, then at its own slope across the threshold, and ends 1.3 us later.
.func seg(tau, q, s) {tau < 0 || tau > 1.2u ? 0 : min(min(0.37e6 * tau, q - near + s * (tau - (q - near) / 0.37e6)), q + 3m)}

EX     xs      0       vzero   0       1
RX     xs      x       1k
CX     x       0       1p
BVINT  vs      0       v = v(x) + seg(time - t1, v(vth_hi) - v(vzero), slow)
+                                 - seg(time - t2, v(vth_hi) - v(vzero), slow)
+                                 + seg(time - t3, v(vth_hi) - v(vzero), fast)
+                                 - seg(time - t4, v(vth_hi) - v(vzero), fast)
+                                 + seg(time - t5, v(vth_hi) - v(vzero), slow)
+                                 - seg(time - t6, v(vth_hi) - v(vzero), slow)
RV     vs      vint    1k
CV     vint    0       60f

* ----------------------------------------------------------------------------
* Centring phases as the conversion control gives them
* ----------------------------------------------------------------------------

VAZ    azs     0       pwl(0 {vdd} {62*tclk} {vdd} {62*tclk+1n} 0)
VPRE   pres    0       pwl(0 {vdd} {16*tclk} {vdd} {16*tclk+1n} 0)
RAZ    azs     az      1k
RPRE   pres    pre     1k

XCMPN  vdd 0 vint x cmp_up ip_cmp vzero vth_hi az pre bb_comparator_n
XCMPP  vdd 0 vint x cmp_dn in_cmp vzero vth_hi vth_lo az pre bb_comparator_p
CUP    cmp_up  0       5f
CDN    cmp_dn  0       5f

* ----------------------------------------------------------------------------
* Thresholds after INIT and after 1 ms, delay at 0.29 mV/ns
* ----------------------------------------------------------------------------

.control
save vint x cmp_up cmp_dn
tran 1n 1006.7u 0 1u
let d = v(vint) - v(x)
let half = 0.5 * @vdd[dc]

* sentinels, because a failed measure keeps its old value
let e1 = -1
let e2 = -1
let e3 = -1
let e4 = -1
let e5 = -1
let e6 = -1
let x3 = -1
let x4 = -1
meas tran e1 when v(cmp_up)=$&half rise=1 from=4.1u to=5.4u
meas tran e2 when v(cmp_dn)=$&half rise=1 from=5.4u to=6.7u
meas tran e3 when v(cmp_up)=$&half rise=1 from=6.7u to=7.6u
meas tran e4 when v(cmp_dn)=$&half rise=1 from=7.6u to=1004.1u
meas tran e5 when v(cmp_up)=$&half rise=1 from=1004.1u to=1005.4u
meas tran e6 when v(cmp_dn)=$&half rise=1 from=1005.4u to=1006.7u
if e1 < 0 or e2 < 0 or e3 < 0 or e4 < 0 or e5 < 0 or e6 < 0
  echo "error: a comparator did not fire on one of the six ramps"
  quit 1
end
meas tran up0 find d at=e1
meas tran dn0 find d at=e2
meas tran up1 find d at=e5
meas tran dn1 find d at=e6

* the fast ramps cross the slow-ramp thresholds at these times
meas tran x3 when d=$&up0 rise=1 from=6.7u to=7.6u
meas tran x4 when d=$&dn0 fall=1 from=7.6u to=1004.1u

let upper_mv = 1e3 * up0
let lower_mv = -1e3 * dn0
let asymmetry_mv = upper_mv - lower_mv
let droop_upper_mv = 1e3 * up1 - upper_mv
let droop_lower_mv = -1e3 * dn1 - lower_mv
let droop_asymmetry_mv = droop_upper_mv - droop_lower_mv
let delay_n_ns = 1e9 * (e3 - x3)
let delay_p_ns = 1e9 * (e4 - x4)
let worst = max(abs(droop_upper_mv), abs(droop_lower_mv))
let hold_us = 1000 * 0.05 / worst

echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "asymmetry_mv = $&asymmetry_mv"
echo "droop_upper_mv = $&droop_upper_mv"
echo "droop_lower_mv = $&droop_lower_mv"
echo "droop_asymmetry_mv = $&droop_asymmetry_mv"
echo "hold_us = $&hold_us"
echo "delay_n_ns = $&delay_n_ns"
echo "delay_p_ns = $&delay_p_ns"
quit 0
.endc

.end
