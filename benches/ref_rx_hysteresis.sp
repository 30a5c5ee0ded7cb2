ref_rx hysteresis: slow triangle through 50 ohm, xor_pd's reference gate as load

.include spice/ref_rx.spice

vdda vdda 0 {vdd}
vhold hold 0 0

* 1 us up and 1 us down, slow against the receiver's 100 ps edges
vsource source 0 pwl(0 0 0.1u 0 1.1u {vdd} 2.1u 0 2.2u 0)
rsource source in 50

xrx in ref vdda 0 ref_rx

* xor_pd's reference inverter and the nor gate it drives, hold low, sizes as in spice/xor_pd.spice
xrip ref_b ref vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrin ref_b ref 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrgp1 rgm ref_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgp2 a hold rgm vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrgn1 a ref_b 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrgn2 a hold 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
set num_threads=1
option method=trap
tran 0.2n 2.2u

let half = v(vdda)[0] / 2
let rising_at = 0
let falling_at = 0
let rising_in = -1
let falling_in = -1
meas tran rising_at when v(ref)=$&half rise=1
meas tran falling_at when v(ref)=$&half fall=1
meas tran rising_in find v(in) when v(ref)=$&half rise=1
meas tran falling_in find v(in) when v(ref)=$&half fall=1

* a failed meas keeps the value set above, so every crossing is checked before printing
if rising_at > 0.1u and rising_at < 1.1u and falling_at > 1.1u and falling_at < 2.1u and rising_in > 0 and falling_in > 0
  let rising_mv = 1000 * rising_in
  let falling_mv = 1000 * falling_in
  let hysteresis_mv = rising_mv - falling_mv
  echo "rising_threshold_mv = $&rising_mv"
  echo "falling_threshold_mv = $&falling_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "ref_rx_hysteresis: the output did not cross vdda/2 once each way"
end
quit
.endc

.end
