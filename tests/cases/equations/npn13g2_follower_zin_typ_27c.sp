npn13G2 follower input impedance at 10.206 GHz, hbt_typ, 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27

* output follower of a sized point: Nx = 8 into a 4.9 mA HV NMOS sink, the
* series rppd, the output coupling capacitor and one 54.75 ohm DUT half
VCC vcc 0 3.18
VB b 0 dc 2.55 ac 1
XQO1 vcc b ep 0 npn13G2 Nx=8 le=0.9e-6 we=0.07e-6
IREF vcc vbn 100u
XMREF vbn vbn 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMO1 ep vbn 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=49
XRSP ep sp 0 rppd w=8e-6 l=1.11e-6
XCOP sp out cap_cmim w=34.3e-6 l=34.3e-6
RL out 0 54.75

.control
set num_threads = 1
op
print v(ep)
print i(vcc)
ac lin 1 10.206e9 10.206e9
let y = -i(vb)
print real(y)
print imag(y)
quit
.endc
.end
