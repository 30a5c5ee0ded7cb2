ref_rx hysteresis: slow triangle through 50 ohm, the drawn detector's ref input as load

vdda vdda 0 {vdd}
vhold hold 0 0

* 1 us up and 1 us down, slow against the receiver's 100 ps edges
vsource source 0 pwl(0 0 0.1u 0 1.1u {vdd} 2.1u 0 2.2u 0)
rsource source in 50

xrx in ref vdda 0 ref_rx

* detector as load, hold and fb low
vfb fb 0 0
xpd ref fb hold pd_out vdda 0 xor_pd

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
  quit 1
end
quit
.endc

.end
