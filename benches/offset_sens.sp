* offset_sens: IF offset per unit of a deliberate error in each matched pair, LO applied as in lo_only
.include $ROOT/cells/fm_top.spice

.param plo=1e-4
.param alo={sqrt(800*plo)}
.param flo=2.390e9

* supply, reference, power-down
vdd vdd 0 {vdd}
iref 0 iref 20u
vpd pd_drive 0 0
rpd pd_drive pd 500

* RF source at 0 V, LO -10 dBm ramped over 2 ns, 50 ohm a side
rrfp 0 rfp 50
rrfn 0 rfn 50
blop lop_emf 0 v={alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
blon lon_emf 0 v={-alo/2*min(time/2n,1)*sin(2*pi*flo*time)}
rlop lop_emf lop 50
rlon lon_emf lon 50

* IF load
cifp ifp 0 2p
cifn ifn 0 2p

xdut ifp ifn rfp rfn lop lon pd iref vdd 0 fm_top

.control
set num_threads=1

* reference run, no error
save v(ifp) v(ifn) v(xdut.xcore.qap) v(xdut.xcore.qan)
tran 5p 640.1n 515n 10p
let if_diff = v(ifp) - v(ifn)
let quad_a = v(xdut.xcore.qap) - v(xdut.xcore.qan)
meas tran ref_v avg if_diff from=620n to=640.0837n
meas tran quad_pp_v pp quad_a from=620n to=640.0837n
let ref_offset_mv = ref_v*1e3
let lo_quad_mv = quad_pp_v*1e3/2
print ref_offset_mv lo_quad_mv
set ref_value = "$&ref_v"
save v(ifp) v(ifn)

* One device of each pair gets the error, a threshold 5 mV high (delvto) or a resistor 1 % high.
* Each pair is mirrored, so its partner's error acts with the opposite sign, and the result is
* the IF offset per unit of the pair's difference (first device less second).
* mV of IF offset per mV of threshold
set fets = ( @m.xdut.xcore.xloa.xpp.msky130_fd_pr__pfet_01v8[delvto] @m.xdut.xcore.xlob.xpp.msky130_fd_pr__pfet_01v8[delvto] @m.xdut.xcore.xquad.xma1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbuf.xfp.msky130_fd_pr__nfet_01v8_lvt[delvto] @m.xdut.xbuf.xsp.msky130_fd_pr__nfet_01v8[delvto] )
set fet_names = ( lo_pair_a lo_pair_b quad_a quad_b fol sink )
setplot const
let k = 1
foreach fet $fets
  let nominal = $fet
  let shifted = nominal + 5e-3
  set nominal_value = "$&nominal"
  set shifted_value = "$&shifted"
  alter $fet = $shifted_value
  tran 5p 640.1n 515n 10p
  let if_diff = v(ifp) - v(ifn)
  meas tran err_v avg if_diff from=620n to=640.0837n
  let sens = (err_v - $ref_value)/5e-3
  echo "sens_$fet_names[$&k] = $&sens"
  alter $fet = $nominal_value
  let k = k + 1
end

* mV of IF offset per percent of resistance, raised through the body of res_high_po
set bodies = ( @r.xdut.xcore.xloa.xrp.rbody[r] @r.xdut.xcore.xlob.xrp.rbody[r] @r.xdut.xcore.xload.xrp.rbody[r] )
set heads = ( @r.xdut.xcore.xloa.xrp.rhead[r] @r.xdut.xcore.xlob.xrp.rhead[r] @r.xdut.xcore.xload.xrp.rhead[r] )
set resistor_names = ( lo_load_a lo_load_b rif )
let k = 1
foreach body $bodies
  let nominal = $body
  let raised = nominal + 0.01*(nominal + $heads[$&k])
  set nominal_value = "$&nominal"
  set raised_value = "$&raised"
  alter $body = $raised_value
  tran 5p 640.1n 515n 10p
  let if_diff = v(ifp) - v(ifn)
  meas tran err_v avg if_diff from=620n to=640.0837n
  let sens = (err_v - $ref_value)*1e3
  echo "sens_$resistor_names[$&k] = $&sens"
  alter $body = $nominal_value
  let k = k + 1
end
.endc
.end
