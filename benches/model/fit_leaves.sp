* model fit: IF nodes of the macro, LO at rest, a differential test current into ifp_i and ifn_i
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

rrfp 0 rfp 50
rrfn 0 rfn 50
rlop 0 lop 50
rlon 0 lon 50
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

* the test current reaches the macro's inner IF nodes by their hierarchical names
isp xdut.ifp_i 0 dc 0 ac 0.5
isn xdut.ifn_i 0 dc 0 ac 0.5 180

.control
set num_threads=1
ac dec 40 1e6 10e9
let z = mag(v(xdut.ifp_i) - v(xdut.ifn_i))
let follower = mag(v(ifp) - v(ifn))/z
let z_lf = z[0]
meas ac z_if find z at=10e6
meas ac a_f find follower at=10e6
let corner = z_lf/sqrt(2)
meas ac if_pole when z=corner fall=1
print z_lf
.endc
.end
