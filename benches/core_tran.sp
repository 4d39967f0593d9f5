core_tran: doubler_core with ideal quadrature drive at 5 GHz

.param fin = 5e9
.param period = '1/fin'
.param settle_periods = 20
.param window_periods = 16
.param points_per_period = 64
.param tstep = 'period/points_per_period'
.param tstop = 'period*(settle_periods + 2*window_periods)'

* -1 dBm differential at the quad bases and at the IF port: A^2/(2*100 ohm) = 0.794 mW
.param amp_diff = 0.3985
.param lo_level = 'vdd - 0.29'
.param if_level = 'vdd - 1.29'

.csparam fin = {fin}
.csparam period = {period}
.csparam tstep = {tstep}
.csparam tstop = {tstop}
.csparam window_periods = {window_periods}

* the follower inputs as seen from the load, returned to the load's DC level so
* that no coupling capacitor has to settle
.param follower_r = 5k
.param load_level = 'vdd - 0.14'

.include ../cells/doubler_core.spice

VCC vcc_sw 0 {vdd}
VB vbias 0 {vdd}

* quadrature drive: the LO leads the IF by 90 degrees
VLOP lop 0 dc {lo_level} sin({lo_level} {amp_diff/2} {fin} 0 0 90)
VLON lon 0 dc {lo_level} sin({lo_level} {-amp_diff/2} {fin} 0 0 90)
VIFP ifp 0 dc {if_level} sin({if_level} {amp_diff/2} {fin} 0 0 0)
VIFN ifn 0 dc {if_level} sin({if_level} {-amp_diff/2} {fin} 0 0 0)

* tail bias as the tail mirror will give it: a diode-connected device fed with 2 mA
IREF vbias vtail 2m
XQREF vtail vtail tref 0 npn13G2 Nx=2 le=0.9e-6 we=0.07e-6
XRREF tref 0 0 rppd w=2e-6 l=0.89e-6

XDUT vcc_sw 0 ifp ifn lop lon outp outn vtail doubler_core

VLOAD vload 0 {load_level}
RFP outp vload {follower_r}
RFN outn vload {follower_r}

.control
set num_threads = 1
tran $&tstep $&tstop 0 $&tstep
linearize v(outp) v(outn) i(vcc)
wrdata core_tran.data v(outp) v(outn) i(vcc)
.endc

.end
