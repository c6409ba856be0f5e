bobbridge input noise of the channel from 1 Hz to 1 kHz
* ----------------------------------------------------------------------------
* noise.sp    input-referred noise and its contributors
* ----------------------------------------------------------------------------

* The bench script noise.py includes the corner, the cells and bb_channel, and
* node sets from the trim fixture's operating point.

.param mismatch = 0.01

* KLU cannot run a noise analysis
.option sparse

* The boost rails of bb_resetcap float at DC behind MIM capacitors and closed
* PMOS switches, and Newton from zero then ran into NaN at tt. 10 GOhm from
* each node lets the operating point converge, and adds no noise that shows.
.option rshunt = 1e10

* ----------------------------------------------------------------------------
* Supply and reference currents
* ----------------------------------------------------------------------------

VDD    vdd     0       {vdd}

IREF   iref    0       10u
RIREF  iref    0       10meg
CIREF  iref    0       1p
BPTAT  iptat   0       i = 10u*(temper+273.15)/300.15
RPTAT  iptat   0       10meg
CPTAT  iptat   0       1p

* ----------------------------------------------------------------------------
* Bridge, with the input source in the sensor leg
* ----------------------------------------------------------------------------

RSENS  sens    signal  {5k*(1+mismatch)}
VSIG   signal  0       dc 0 ac 1
RREF   ref     0       5k

* ----------------------------------------------------------------------------
* Mid code 64 and INIT, AZ and PRE low, through 1 kOhm
* ----------------------------------------------------------------------------

RS6    vdd     ts6     1k
RS5    0       ts5     1k
RS4    0       ts4     1k
RS3    0       ts3     1k
RS2    0       ts2     1k
RS1    0       ts1     1k
RS0    0       ts0     1k
RR6    vdd     tr6     1k
RR5    0       tr5     1k
RR4    0       tr4     1k
RR3    0       tr3     1k
RR2    0       tr2     1k
RR1    0       tr1     1k
RR0    0       tr0     1k
RINIT  0       init    1k
RAZ    0       az      1k
RPRE   0       pre     1k

* ----------------------------------------------------------------------------
* Channel under test
* ----------------------------------------------------------------------------

XDUT vdd 0 iref iptat sens ref ts6 ts5 ts4 ts3 ts2 ts1 ts0 tr6 tr5 tr4 tr3 tr2 tr1 tr0
+    init ev_up ev_dn rep az pre bb_channel

* The inductor holds VINT at X for DC, as the reset loop does on average, and
* opens above 0.2 Hz, so C_int integrates the OTA current across the band.
LHOLD  xdut.vint xdut.x  1e12

* The event latch and the dump timer have a mid-level DC solution as well as
* the idle one (design note 31), so the bench holds the phases of bb_resetcap
* in their track levels, as bb_phase holds them between events.
VTRK   xdut.trk   0  {vdd}
VTKD   xdut.tkd   0  0
VDMP   xdut.dmp   0  0

* The boost rails of bb_resetcap are left at DC only to leakage behind their
* MIM capacitors and off PMOS chargers, and Newton ran into NaN at ss_cold
* even with 10 GOhm from each node, so they are held at VDD, the level that
* their chargers give before each boost. In tracking the rail of the track
* gate sits boosted above VDD, so the track switch here is less on than in
* the channel; its noise share is that of a somewhat larger resistance.
VBTH   xdut.xrst.vbt   0  {vdd}
VBDH   xdut.xrst.vbd   0  {vdd}
VBTDH  xdut.xrst.vbtd  0  {vdd}

* The comparators' window stores float between INITs, so they are held at the
* thresholds they store, and the correction stores at their bias. Their
* sampled noise is not a .noise figure and is listed with the window centring.
VG2N   xdut.vth_hi     xdut.xcmp_n.g2   0
VG2P   xdut.vth_lo     xdut.xcmp_p.g2   0
VG3N   xdut.ip_cmp     xdut.xcmp_n.g3   0
VG3RN  xdut.ip_cmp     xdut.xcmp_n.g3r  0
VG3P   xdut.xcmp_p.nbd xdut.xcmp_p.g3   0
VG3RP  xdut.xcmp_p.nbd xdut.xcmp_p.g3r  0

* ----------------------------------------------------------------------------
* Operating point, transfer and noise
* ----------------------------------------------------------------------------

.control
* Newton from zero ends in a failed gmin stepping at ss_cold, so go straight
* to gmin stepping
option noopiter
set wr_singlescale
set wr_vecnames

op
let high = @vdd[dc]
let bad = 0
let level_x = v(xdut.x)
let level_vint = v(xdut.vint)
let level_sens = v(sens)
let level_ref = v(ref)
echo "X at" $&level_x "  VINT at" $&level_vint "  SENS at" $&level_sens "  REF at" $&level_ref
if abs(level_x - level_vint) > 1m | level_x < 0.2 | level_x > high - 0.2
  echo "error: X is not held in its integrating range"
  let bad = 1
end
if level_sens < 0.3 | level_ref < 0.3 | level_sens > high - 0.3 | level_ref > high - 0.3
  echo "error: the bridge is not biased near its common mode"
  let bad = 1
end
if v(xdut.cmp_up) > high/2 | v(xdut.cmp_dn) > high/2 | v(xdut.trk) < high/2 | v(xdut.dmp) > high/2
  echo "error: the channel is not in its quiescent track state"
  let bad = 1
end
if bad > 0
  quit 1
end
destroy

* transfer from the sensor leg, for the sense and the referral
ac dec 20 1 1k
if length(frequency) < 61
  echo "error: the AC sweep stopped early"
  quit 1
end
let transfer_re = real(v(xdut.vint))
let transfer_im = imag(v(xdut.vint))
wrdata noise_transfer.dat transfer_re transfer_im
destroy

* Powers in V^2, and a summary at every point, keep each device's share so
* that the post script can add them up by block
set sqrnoise
noise v(xdut.vint) vsig dec 20 1 1k 1
setplot noise1
if length(frequency) < 61
  echo "error: the noise sweep stopped early"
  quit 1
end
wrdata noise_density.dat inoise_spectrum onoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc

.end
