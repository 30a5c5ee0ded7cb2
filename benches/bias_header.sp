bias header overdrive with the ring as load

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* static controls through a source impedance, band 0 at mid window
ven en_source 0 {vdd}
ren en_source en 1k
vctl vctrl_source 0 {vdd/2}
rctl vctrl_source vctrl 1k
vband band_source 0 0
rb0 band_source b0 1k
rb1 band_source b1 1k
rb2 band_source b2 1k
rb3 band_source b3 1k
rb4 band_source b4 1k
rb5 band_source b5 1k

xbias en vbp vdda 0 bias
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore 0 ring

* div16's input stage, from the kit, as the ring's tap load
xload_p ckb ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xload_n ckb ck 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xload_pb ckd ckb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xload_nb ckd ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* The extracted header is renumbered finger by finger, so its threshold is read from a replica
* of the schematic header. Its gate, drain and source follow vbp, the ring's vr and vcore
* through unloaded copies, which leave the bias and the ring untouched.
ecopy_gate replica_gate 0 vbp 0 1
ecopy_drain replica_drain 0 xring.vr 0 1
ecopy_source replica_source 0 vcore 0 1
xreplica replica_drain replica_gate replica_source replica_source sky130_fd_pr__pfet_01v8 w=800 l=0.3 nf=80

* the ring's only dc point is unstable, so start it off balance
.ic v(xring.n1)=0 v(xring.n2)={vcore} v(xring.n3)=0

.control
set num_threads=1
option method=trap
option klu gmin=1e-10 rshunt=1e9
save v(vbp) v(vcore) v(ck) @m.xreplica.msky130_fd_pr__pfet_01v8[vth]
tran 10p 30n

let missing = -1e30
let threshold = abs(@m.xreplica.msky130_fd_pr__pfet_01v8[vth])
let overdrive = v(vcore) - v(vbp) - threshold

* averages over the last 15 ns, ten or more ring cycles at every corner
let vbp_avg = missing
let threshold_avg = missing
let overdrive_avg = missing
let t_cycles = missing
meas tran vbp_avg avg v(vbp) from=15n to=30n
meas tran threshold_avg avg threshold from=15n to=30n
meas tran overdrive_avg avg overdrive from=15n to=30n
meas tran t_cycles trig v(ck) val=0.8 td=15n rise=1 targ v(ck) val=0.8 td=15n rise=6

let lost = (vbp_avg eq missing) + (threshold_avg eq missing) + (overdrive_avg eq missing) + (t_cycles eq missing)
if lost > 0
  echo "bias_header: $&lost measures failed"
  quit 1
end

let ring_mhz = 5/t_cycles/1e6
echo "header_overdrive_v = $&overdrive_avg"
echo "vbp_v = $&vbp_avg"
echo "header_threshold_v = $&threshold_avg"
echo "ring_mhz = $&ring_mhz"
quit
.endc

.end
