rppd and cap_cmim at res_typ and cap_typ, 27 C
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
V1 a 0 dc 10m
X1 a 0 0 rppd w=4u l=2.05u
V2 b 0 dc 10m
X2 b 0 0 rppd w=2u l=1.27u
V3 c 0 dc 1
X3 c 0 cap_cmim w=8.7u l=8.7u
.temp 27
.control
set num_threads = 1
op
print 0.01/(-i(V1)) 0.01/(-i(V2))
print @c.x3.c1[capacitance]
quit
.endc
.end
