bobbridge window comparators on input ramps
* ----------------------------------------------------------------------------
* comparator.sp    offset, delay and kick of both comparators
* ----------------------------------------------------------------------------

.param rate  = 0.29e6
.param start = 3m
.param vhi   = 0.55
.param vlo   = 0.20
.param cint  = 1p

* ----------------------------------------------------------------------------
* Supplies, one for each comparator
* ----------------------------------------------------------------------------

VDDN   vddn    0       {vdd}
VDDP   vddp    0       {vdd}
VDDB   vddb    0       {vdd}

* ----------------------------------------------------------------------------
* Bias feeds as in the bias block
* ----------------------------------------------------------------------------

* The mirror gates carry copies of every output sharing them, so a kick through
* the output's drain capacitance sees the real gate load.
IBP    vip     0       2u
XMIP   vip     vip     vddb vddb sg13_lv_pmos w=8u  l=6u  ng=2
XMIPC  ipf     vip     vddb vddb sg13_lv_pmos w=20u l=6u  ng=5
XMIPO  vddb    vip     vddb vddb sg13_lv_pmos w=20u l=6u  ng=5
XMIPT  vddb    vip     vddb vddb sg13_lv_pmos w=20u l=6u  ng=5
VAMN   ipf     ip_cmp  0

IBN    vddb    vn      5u
XNVN   vn      vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
XNINC  inf     vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
XNINO  0       vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
XNINI  0       vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
XNINT  0       vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
XNIND  0       vn      0    0    sg13_lv_nmos w=10u l=10u ng=5
VAMP   in_cmp  inf     0

* ----------------------------------------------------------------------------
* Thresholds through the threshold generator's output impedance
* ----------------------------------------------------------------------------

VTHH   thh     0       {vhi}
RTHH   thh     vth_hi  33k
CTHH   vth_hi  0       300f

VTHL   thl     0       {vlo}
RTHL   thl     vth_lo  33k
CTHL   vth_lo  0       300f

* ----------------------------------------------------------------------------
* Integrator outputs ramped by a current into C_int
* ----------------------------------------------------------------------------

* The 100 MOhm returns set the starting level against the input pair's gate
* leakage and move the ramp rate by under 1%.
VSTN   stn     0       {vhi - start}
RSTN   stn     vint_n  100meg
CINTN  vint_n  0       {cint}
IRMN   0       vint_n  pwl(0 0 20n 0 20.1n {cint * rate})

VSTP   stp     0       {vlo + start}
RSTP   stp     vint_p  100meg
CINTP  vint_p  0       {cint}
IRMP   vint_p  0       pwl(0 0 20n 0 20.1n {cint * rate})

* ----------------------------------------------------------------------------
* Comparators loaded by the event latch set inputs
* ----------------------------------------------------------------------------

* With AZ and PRE low each comparator compares VINT with its window store,
* which the bench holds on the threshold through the current probe, and its
* correction store sits at its bias, so the figures are those of the cell
* before any auto-zero.
VXR    xref    0       {(vhi + vlo) / 2}
RAZ    0       az      1k
RPRE   0       pre     1k

XCMPN  vddn 0 vint_n xref cmp_up ip_cmp xref vth_hi az pre bb_comparator_n
XCMPP  vddp 0 vint_p xref cmp_dn in_cmp xref vth_hi vth_lo az pre bb_comparator_p

VKN    vth_hi  xcmpn.g2    0
VKP    vth_lo  xcmpp.g2    0
VG3N   ip_cmp  xcmpn.g3    0
VG3RN  ip_cmp  xcmpn.g3r   0
VG3P   xcmpp.nbd xcmpp.g3  0
VG3RP  xcmpp.nbd xcmpp.g3r 0

XLUP   lup     cmp_up  vddn vddn sg13_lv_pmos w=1u l=0.13u ng=1
XLUN   lup     cmp_up  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
XLDP   ldn     cmp_dn  vddp vddp sg13_lv_pmos w=1u l=0.13u ng=1
XLDN   ldn     cmp_dn  0    0    sg13_lv_nmos w=1u l=0.13u ng=1
CWUP   cmp_up  0       5f
CWDN   cmp_dn  0       5f

* ----------------------------------------------------------------------------
* Ramps at 0.29, 0.07 and 0.47 mV/ns and DC sweeps for the offset
* ----------------------------------------------------------------------------

.control
save vint_n vint_p vth_hi vth_lo cmp_up cmp_dn vddn#branch vddp#branch vamn#branch vamp#branch vkn#branch vkp#branch

* runs: two input levels, each at three ramp rates
compose level_hi values 0.55   0.55   0.55   0.90   0.90   0.90
compose level_lo values 0.20   0.20   0.20   0.55   0.55   0.55
compose ramps    values 0.29e6 0.07e6 0.47e6 0.29e6 0.07e6 0.47e6
compose starts   values 3e-3   3e-3   3e-3   3e-3   3e-3   3e-3
compose steps    values 20e-12 50e-12 20e-12 20e-12 50e-12 20e-12
compose kinds    values 0      1      3      0      1      3

let half = 0.5 * @vddn[dc]
let fails = 0
let delay_n_ns = 0
let delay_p_ns = 0
let delay_n_slow_ns = 0
let delay_p_slow_ns = 0
let delay_n_fast_ns = 0
let delay_p_fast_ns = 0
let offset_n_mv = 0
let offset_p_mv = 0
let kick_n_fc = 0
let kick_p_fc = 0
let kick_th_n_fc = 0
let kick_th_p_fc = 0
let static_n_ua = 0
let static_p_ua = 0

let k = 0
while k < 6
  let v_hi = level_hi[k]
  let v_lo = level_lo[k]
  let v_rate = ramps[k]
  let v_start = starts[k]
  let v_step = steps[k]
  let v_stop = 20e-9 + 2 * v_start / v_rate + 40e-9
  let kind = kinds[k]
  alterparam vhi = $&v_hi
  alterparam vlo = $&v_lo
  alterparam rate = $&v_rate
  alterparam start = $&v_start
  reset
  tran $&v_step $&v_stop 0 $&v_step
  set run = $curplot

  let dn = v(vint_n) - v(vth_hi)
  let dp = v(vth_lo) - v(vint_p)

  * sentinels, because a failed measure keeps its old value
  let tcn = -1
  let tcp = -1
  let ton = -1
  let top = -1
  meas tran tcn when dn=0 rise=1
  meas tran tcp when dp=0 rise=1
  meas tran ton when v(cmp_up)=const.half rise=1
  meas tran top when v(cmp_dn)=const.half rise=1
  let tripped = tcn gt 0 and tcp gt 0 and ton gt tcn - 5e-9 and top gt tcp - 5e-9
  if tripped
    meas tran odn find dn at=ton
    meas tran odp find dp at=top
    meas tran idd_n avg vddn#branch from=10n to=19n
    meas tran idd_p avg vddp#branch from=10n to=19n
    meas tran iamn avg vamn#branch from=10n to=19n
    meas tran iamp avg vamp#branch from=10n to=19n
    meas tran ikn avg vkn#branch from=10n to=19n
    meas tran ikp avg vkp#branch from=10n to=19n

    * charge into the bias line, largest excursion up to 10 ns after the edge
    let qn = integ(vamn#branch - iamn)
    let qp = integ(vamp#branch - iamp)
    let wend_n = ton + 10e-9
    let wend_p = top + 10e-9
    meas tran qn_hi max qn from=19n to=$&wend_n
    meas tran qn_lo min qn from=19n to=$&wend_n
    meas tran qp_hi max qp from=19n to=$&wend_p
    meas tran qp_lo min qp from=19n to=$&wend_p

    * charge into the threshold inputs over the same windows
    let tn = integ(vkn#branch - ikn)
    let tp = integ(vkp#branch - ikp)
    meas tran tn_hi max tn from=19n to=$&wend_n
    meas tran tn_lo min tn from=19n to=$&wend_n
    meas tran tp_hi max tp from=19n to=$&wend_p
    meas tran tp_lo min tp from=19n to=$&wend_p

    let delay_n = 1e9 * (ton - tcn)
    let delay_p = 1e9 * (top - tcp)
    let over_n = 1e3 * odn
    let over_p = 1e3 * odp
    let kick_n = 1e15 * max(abs(qn_hi), abs(qn_lo))
    let kick_p = 1e15 * max(abs(qp_hi), abs(qp_lo))
    let kick_th_n = 1e15 * max(abs(tn_hi), abs(tn_lo))
    let kick_th_p = 1e15 * max(abs(tp_hi), abs(tp_lo))
    let static_n = -1e6 * idd_n
    let static_p = -1e6 * (idd_p + iamp)
    let rate_mv = 1e-6 * v_rate
    echo "run $&k at VTH_HI $&v_hi VTH_LO $&v_lo, $&rate_mv mV/ns: delay $&delay_n and $&delay_p ns, overdrive $&over_n and $&over_p mV, kick $&kick_n and $&kick_p fC, threshold kick $&kick_th_n and $&kick_th_p fC, static $&static_n and $&static_p uA"

    setplot const
    if kind = 0
      let delay_n_ns = max(delay_n_ns, {$run}.delay_n)
      let delay_p_ns = max(delay_p_ns, {$run}.delay_p)
      let kick_n_fc = max(kick_n_fc, {$run}.kick_n)
      let kick_p_fc = max(kick_p_fc, {$run}.kick_p)
      let kick_th_n_fc = max(kick_th_n_fc, {$run}.kick_th_n)
      let kick_th_p_fc = max(kick_th_p_fc, {$run}.kick_th_p)
      let static_n_ua = max(static_n_ua, {$run}.static_n)
      let static_p_ua = max(static_p_ua, {$run}.static_p)
    end
    if kind = 1
      let delay_n_slow_ns = max(delay_n_slow_ns, {$run}.delay_n)
      let delay_p_slow_ns = max(delay_p_slow_ns, {$run}.delay_p)
    end
    if kind = 3
      let delay_n_fast_ns = max(delay_n_fast_ns, {$run}.delay_n)
      let delay_p_fast_ns = max(delay_p_fast_ns, {$run}.delay_p)
    end
  else
    echo "error: a comparator did not trip in run $&k, crossings at $&tcn and $&tcp s, edges at $&ton and $&top s"
    setplot const
    let fails = fails + 1
  end
  destroy $run
  let k = k + 1
end

* DC sweeps from the untripped side, because a sweep from the tripped side
* finds the release point. The sweeps span 8 mV each way since gate leakage
* through the 100 MOhm returns moves VINT by about 3 mV at ff_hot.
compose dc_hi values 0.55 0.90
compose dc_lo values 0.20 0.55
let k = 0
while k < 2
  let v_hi = dc_hi[k]
  let v_lo = dc_lo[k]
  let n_from = v_hi - 8e-3
  let n_to = v_hi + 8e-3
  let p_hold = v_lo + 8e-3
  alterparam vhi = $&v_hi
  alterparam vlo = $&v_lo
  alterparam start = 3e-3
  reset
  alter vstp dc = $&p_hold
  dc vstn $&n_from $&n_to 2e-6
  set run = $curplot
  let dn = v(vint_n) - v(vth_hi)
  let odn = -1
  meas dc odn find dn when v(cmp_up)=const.half rise=1
  if odn = -1
    echo "error: bb_comparator_n did not trip in the DC sweep at VTH_HI $&v_hi"
    setplot const
    let fails = fails + 1
  else
    setplot const
    let over = 1e3 * {$run}.odn
    echo "DC sweep at VTH_HI $&v_hi: offset $&over mV"
    if abs(over) > abs(offset_n_mv)
      let offset_n_mv = over
    end
  end
  destroy $run

  let p_from = v_lo + 8e-3
  let p_to = v_lo - 8e-3
  let n_hold = v_hi - 8e-3
  reset
  alter vstn dc = $&n_hold
  dc vstp $&p_from $&p_to -2e-6
  set run = $curplot
  let dp = v(vth_lo) - v(vint_p)
  let odp = -1
  meas dc odp find dp when v(cmp_dn)=const.half rise=1
  if odp = -1
    echo "error: bb_comparator_p did not trip in the DC sweep at VTH_LO $&v_lo"
    setplot const
    let fails = fails + 1
  else
    setplot const
    let over = 1e3 * {$run}.odp
    echo "DC sweep at VTH_LO $&v_lo: offset $&over mV"
    if abs(over) > abs(offset_p_mv)
      let offset_p_mv = over
    end
  end
  destroy $run
  let k = k + 1
end

if fails > 0
  echo "error: $&fails runs did not trip"
  quit 1
end

* offset is the overdrive at the output edge in a DC sweep
let offset_mismatch_mv = offset_n_mv - offset_p_mv
let delay_mismatch_ns = delay_n_ns - delay_p_ns
echo "delay_n_ns = $&delay_n_ns"
echo "delay_p_ns = $&delay_p_ns"
echo "delay_n_slow_ns = $&delay_n_slow_ns"
echo "delay_p_slow_ns = $&delay_p_slow_ns"
echo "delay_n_fast_ns = $&delay_n_fast_ns"
echo "delay_p_fast_ns = $&delay_p_fast_ns"
echo "offset_n_mv = $&offset_n_mv"
echo "offset_p_mv = $&offset_p_mv"
echo "kick_n_fc = $&kick_n_fc"
echo "kick_p_fc = $&kick_p_fc"
echo "kick_th_n_fc = $&kick_th_n_fc"
echo "kick_th_p_fc = $&kick_th_p_fc"
echo "static_n_ua = $&static_n_ua"
echo "static_p_ua = $&static_p_ua"
echo "offset_mismatch_mv = $&offset_mismatch_mv"
echo "delay_mismatch_ns = $&delay_mismatch_ns"
quit 0
.endc

.end
