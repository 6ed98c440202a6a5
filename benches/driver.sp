* Driver testbench
.include ../hierarchy/transmitter.sp

* power each block from its own supply
Vtransmit vtransmit 0 {vdd}
Vreceive vreceive 0 {vdd}
Vreplica vreplica 0 {vdd}

* drive 16 Gb/s data through 50 ohm with 15 ps edges
* The pattern is 8 ones, 12 zeros, 12 ones, a balanced 16-bit run, then ones.
Vdata source 0 DC {vdd} PWL(
+ 0p {vdd} 500p {vdd} 515p 0 1250p 0 1265p {vdd} 2000p {vdd}
+ 2015p 0 2062.5p 0 2077.5p {vdd} 2125p {vdd} 2140p 0 2187.5p 0
+ 2202.5p {vdd} 2312.5p {vdd} 2327.5p 0 2437.5p 0 2452.5p {vdd} 2625p {vdd}
+ 2640p 0 2812.5p 0 2827.5p {vdd} 2937.5p {vdd} 2952.5p 0 3000p 0
+ 3015p {vdd} )
Rdata source data 50
Rreplica source data_replica 50

* send through the package trace into the receive pad, launch code 0 as in a data lane
Xtransmitter data pad 0 0 vtransmit 0 transmitter
Xtrace pad far 0 package_trace
Xreceive far vreceive 0 rx_pad

* load a second transmitter with a receive pad alone, for the driver's own edges
Xedges data_replica pad_replica 0 0 vreplica 0 transmitter
Xload pad_replica vreplica 0 rx_pad

.tran 0.5p 3300p 0 0.5p

.control
set num_threads=1

* hold the data low, then high, for the settled levels at the receive pad
* Take the swing from operating points, because the trace's skin-effect branches still move the pad by
* about 0.6 mV per 100 ps at the end of a 12-bit run.
op
let supply = v(vtransmit)
set supply = "$&supply"
alter vdata dc = 0
op
let settled = v(far)
set settled_low = "$&settled"
alter vdata dc = $supply
op
let settled = v(far)
set settled_high = "$&settled"
let swing = 1000 * ($settled_high - $settled_low)
echo swing_mv = $&swing
let pad_middle = 1000 * (($settled_high + $settled_low) / 2 - $supply * 6 / 7)
echo pad_middle_mv = $&pad_middle

* read the levels at the end of the runs, for the delay thresholds
run
let low = -1
let high = -1
meas tran low find v(far) at=1240p
meas tran high find v(far) at=1990p
if low < 0
  echo "error: no low level at the receive pad"
  quit 1
end
if high < 0
  echo "error: no high level at the receive pad"
  quit 1
end

* measure the driver edges, 10 to 90 percent
meas tran replica_low find v(pad_replica) at=1240p
meas tran replica_high find v(pad_replica) at=1990p
let top = replica_high - 0.1 * (replica_high - replica_low)
let bottom = replica_low + 0.1 * (replica_high - replica_low)
meas tran fall_time trig v(pad_replica) val=$&top fall=1 targ v(pad_replica) val=$&bottom fall=1
meas tran rise_time trig v(pad_replica) val=$&bottom rise=1 targ v(pad_replica) val=$&top rise=1
let fall = 1e12 * fall_time
let rise = 1e12 * rise_time
echo fall_ps = $&fall
echo rise_ps = $&rise

* average the power over the balanced run, shifted by the launch delay and at the receive side by the trace delay
let middle = (high + low) / 2
let supply = $supply
let half = supply / 2
meas tran launch_delay trig v(data) val=$&half fall=1 targ v(pad) val=$&middle fall=1
meas tran trace_delay trig v(pad) val=$&middle fall=1 targ v(far) val=$&middle fall=1
let from_driver = 2000e-12 + launch_delay
let to_driver = 3000e-12 + launch_delay
let from_receive = from_driver + trace_delay
let to_receive = to_driver + trace_delay
meas tran driver_current avg i(vtransmit) from=$&from_driver to=$&to_driver
meas tran termination_current avg i(vreceive) from=$&from_receive to=$&to_receive
let driver_power = -1e6 * supply * driver_current
let termination_power = -1e6 * supply * termination_current
echo driver_power_uw = $&driver_power
echo termination_power_uw = $&termination_power
let delay = 1e12 * trace_delay
echo trace_delay_ps = $&delay
let launch = 1e12 * launch_delay
echo launch_delay_ps = $&launch
.endc
.end
