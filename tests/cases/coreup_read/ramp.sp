* ============================================================================
* ramp.sp
* Supply ramp with BGOK and VBGC as PWL sources
* ============================================================================

VDD  vdd      0  PWL(0 0  10u 3.0  30u 3.0)
VOK  bgok     0  PWL(0 0  5u 1.5  6u 0  12u 0  13u 3.0  20u 3.0  20.5u 0  21u 3.0  30u 3.0)
VBG  vbgc     0  PWL(0 0  14u 1.3  16u 1.2  30u 1.2)
VDC  vbgc_dc  0  DC 1.2

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 30u
wrdata ramp.dat time vdd bgok vbgc vbgc_dc
.endc
.end
