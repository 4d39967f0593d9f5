core_tran: doubler_core with ideal quadrature drive at 5 GHz

.param fin = 5e9
.param period = '1/fin'
.param settle_periods = 20
.param ramp_periods = 4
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

* quadrature drive, the LO leading the IF by 90 degrees
* The drive swells over ramp_periods from a balanced operating point. A sine that
* starts at its peak heats one side of the quad first, and the self-heating of the
* npn13G2 (about 5 ns) then leaks a slow differential drift into the fin bin.
BLOP lop 0 V = 'lo_level + amp_diff/2*min(1, time/(ramp_periods*period))*cos(2*pi*fin*time)'
BLON lon 0 V = 'lo_level - amp_diff/2*min(1, time/(ramp_periods*period))*cos(2*pi*fin*time)'
BIFP ifp 0 V = 'if_level + amp_diff/2*min(1, time/(ramp_periods*period))*sin(2*pi*fin*time)'
BIFN ifn 0 V = 'if_level - amp_diff/2*min(1, time/(ramp_periods*period))*sin(2*pi*fin*time)'

* tail bias as the tail mirror will give it: a diode-connected device fed with 2 mA
IREF vbias vtail 2m
XQREF vtail vtail tref 0 npn13G2 Nx=2 le=0.9e-6 we=0.07e-6
XRREF tref 0 0 rppd w=4e-6 l=2.05e-6

XDUT vcc_sw 0 ifp ifn lop lon outp outn vtail doubler_core

VLOAD vload 0 {load_level}
RFP outp vload {follower_r}
RFN outn vload {follower_r}

.control
set num_threads = 1
tran $&tstep $&tstop 0 $&tstep
* collector and emitter nets of every npn13G2 for tuttle.vce, on the simulator's time points
write vce.raw v(outp) v(outn) v(vtail) v(tref) v(xdut.ex1) v(xdut.ex2) v(xdut.e1) v(xdut.e2) v(xdut.t1) v(xdut.t2)
linearize v(outp) v(outn) i(vcc)
wrdata core_tran.data v(outp) v(outn) i(vcc)
.endc

.end
