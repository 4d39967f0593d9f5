# The default specification with a 60 ohm differential DUT and output followers sized with
# K = 8, whose supply current stays over the ion row less its margin with the output at the
# low edge of its aim window (design review R28 and R33).

limits = "signoff/xband_source.limits.toml"

# ATE: the largest available differential power, the band of fin and the source
[source]
pin_dbm = 0.0
band_ghz = [4.0, 6.0]
source_ohm = 100.0

# DUT and the output targets
[output]
pout_dbm = -20.0
load_ohm = 60.0
matching_loss_db = 6.0
below_db = 1.0
above_db = 4.0

# LO at the quad bases at the weakest corner, which the sizer reaches by the ATE drive. The
# thesis aims for -1 dBm, which needs more than the 0 dBm that the limits file gives the
# ATE (Sizer and schematic check, section LO drive).
[lo]
level_dbm = -3.6

# supply and operating range
[supply]
vdd_v = 3.3
tolerance = 0.05
temp_c = [0.0, 85.0]

# limits the sizer holds at every corner
[bounds]
idd_max_ma = 25.0
vce_max_v = 1.5
vbc_max_v = 0.3
startup_ns = 150.0
header_drop_v = 0.05

# starting choices of the thesis, changed for fundamental rejection under mismatch: 2.5 mA
# of tail current in place of 4 mA and a linear span of 0.125 V in place of 0.35 V give the
# same RD with the signal current a larger share of the tail current, the drawn load cap
# is sized for a 60 GHz pole with RL in place of 20 GHz, so that the load favours fin less
# against 2 fin (with the quad collectors and the layout wiring the load pole is near 16 GHz),
# and the fin high-pass has its corner at 15 GHz, where its loss still leaves the collectors
# their headroom (Fundamental rejection under mismatch, section Design)
[choices]
tail_current_ma = 2.5
degeneration_span_v = 0.125
load_pole_ghz = 60.0
highpass_ghz = 15.0
ring_c_ff = 100.0
follower_k = 8.0
