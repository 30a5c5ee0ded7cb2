* lpf ripple attenuation with the detector's drive and the loop's loads

vdda vdda 0 {vdd}
vcore vcore 0 {vcore}

* xor_pd's output driver, rebuilt from its sizes, once held high and once held low and
* probed for its output resistance
xop_hi pd_hi 0 vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xon_hi pd_hi 0 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
ipd_hi 0 pd_hi dc 0 ac 1
xop_lo pd_lo vdda vdda vdda sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xon_lo pd_lo vdda 0 0 sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
ipd_lo 0 pd_lo dc 0 ac 1

* The stimulus sits at vdda/2 behind a resistor that is set to the mean of the two
* driver resistances before the filter is swept, so vctrl rests at mid window.
vin drive 0 dc {vdd/2} ac 1
rsrc drive in 440
xlf in vctrl 0 lpf

* ring stopped at band 0, its lightest load, with the header held off as bias does with en low
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
xpullup vbp 0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xring vctrl b0 b1 b2 b3 b4 b5 vbp ck vcore 0 ring

* vwin's input gates at their sizes, channels tied to the rails
xlo_in vdda vctrl vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xhi_in 0 vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
option klu gmin=1e-10 rshunt=1e12
let missing = -1e30

* driver resistance
ac lin 1 1meg 1meg
let rpd_ohm = (real(v(pd_hi)) + real(v(pd_lo))) / 2
set rpd_ohm = $&rpd_ohm
alter rsrc $rpd_ohm
let rsrc_ohm = @rsrc[resistance]
set rsrc_ohm = $&rsrc_ohm

* operating point
op
let vctrl_v = v(vctrl)
set vctrl_v = $&vctrl_v

* filter transfer
ac dec 50 10k 300meg
let h = db(v(vctrl) / v(in))
let gain_dc_db = h[0]
let f3db_hz = missing
meas ac f3db_hz when h=-3
let gain_100mhz_db = missing
meas ac gain_100mhz_db find h at=100meg
let gain_source_100mhz_db = missing
meas ac gain_source_100mhz_db find vdb(vctrl) at=100meg

if f3db_hz = missing
  echo "failed: f3db_hz"
else
  if gain_100mhz_db = missing
    echo "failed: gain_100mhz_db"
  else
    if gain_source_100mhz_db = missing
      echo "failed: gain_source_100mhz_db"
    else
      let f3db_mhz = f3db_hz / 1e6
      let atten_100mhz_db = -gain_100mhz_db
      let atten_source_100mhz_db = -gain_source_100mhz_db
      echo "rpd_ohm = $rpd_ohm"
      echo "rsrc_ohm = $rsrc_ohm"
      echo "vctrl_v = $vctrl_v"
      echo "gain_dc_db = $&gain_dc_db"
      echo "f3db_mhz = $&f3db_mhz"
      echo "atten_100mhz_db = $&atten_100mhz_db"
      echo "atten_source_100mhz_db = $&atten_source_100mhz_db"
    end
  end
end
quit
.endc
.end
