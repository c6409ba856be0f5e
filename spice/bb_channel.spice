* ----------------------------------------------------------------------------
* bb_channel.spice    bridge readout channel top level
* ----------------------------------------------------------------------------

.subckt bb_channel VDD VSS IREF IPTAT SENS REF
+ TRIM_S6 TRIM_S5 TRIM_S4 TRIM_S3 TRIM_S2 TRIM_S1 TRIM_S0
+ TRIM_R6 TRIM_R5 TRIM_R4 TRIM_R3 TRIM_R2 TRIM_R1 TRIM_R0
+ INIT EV_UP EV_DN REP AZ PRE

* ----------------------------------------------------------------------------
* Bias and sensor currents
* ----------------------------------------------------------------------------

xbias VDD VSS IREF IPTAT VBP VBPC ITAIL IP_OTA IN_OTA IN_INT IP_CMP IN_CMP
+ VZERO IN_THR IN_DLY bb_bias

xtrim_s VDD VSS VBP VBPC SENS VSS
+ TRIM_S6 TRIM_S5 TRIM_S4 TRIM_S3 TRIM_S2 TRIM_S1 TRIM_S0 bb_trimdac
xtrim_r VDD VSS VBP VBPC REF VSS
+ TRIM_R6 TRIM_R5 TRIM_R4 TRIM_R3 TRIM_R2 TRIM_R1 TRIM_R0 bb_trimdac

* ----------------------------------------------------------------------------
* Amplifier, integrator and switched-capacitor reset
* ----------------------------------------------------------------------------

xota VDD VSS SENS REF X VZERO ITAIL IP_OTA IN_OTA bb_ota
xint VDD VSS X VINT INIT_A IN_INT bb_integrator
xrst VDD VSS X VINT TRK TKD DMP bb_resetcap

* ----------------------------------------------------------------------------
* Window comparator and thresholds
* ----------------------------------------------------------------------------

xthr VDD VSS VZERO VTH_HI VTH_LO IN_THR bb_threshold
xcmp_n VDD VSS VINT X CMP_UP IP_CMP VZERO VTH_HI AZ_A PRE_A bb_comparator_n
xcmp_p VDD VSS VINT X CMP_DN IN_CMP VZERO VTH_HI VTH_LO AZ_A PRE_A bb_comparator_p

* ----------------------------------------------------------------------------
* Event latches and switch phases
* ----------------------------------------------------------------------------

xphs VDD VSS CMP_UP CMP_DN IN_DLY INIT_A EV_UP_A EV_DN_A REP_A TRK TKD DMP bb_phase

* ----------------------------------------------------------------------------
* Digital ports
* ----------------------------------------------------------------------------

xbuf_init INIT_A INIT VDD VSS sg13g2_buf_1
xbuf_az AZ_A AZ VDD VSS sg13g2_buf_1
xbuf_pre PRE_A PRE VDD VSS sg13g2_buf_1
xbuf_up EV_UP EV_UP_A VDD VSS sg13g2_buf_1
xbuf_dn EV_DN EV_DN_A VDD VSS sg13g2_buf_1
xbuf_rep REP REP_A VDD VSS sg13g2_buf_1

.ends bb_channel
