* rx_pad: capacitance at the pad and the damping resistor Rd, at the TIA input's bias
.include build/subckt/rx_pad.spice

.param vin_mv=900

vsupply vdd 0 {vdd}

* pad driven, core left to the resistor alone
vpad pad 0 dc {vin_mv/1000} ac 1
xcap pad core vdd 0 rx_pad

* core driven, pad held at the same bias
vpad_r pad_r 0 dc {vin_mv/1000}
vcore_r core_r 0 dc {vin_mv/1000} ac 1
xres pad_r core_r vdd 0 rx_pad

.ac lin 1 1e9 1e9

.control
set num_threads=1
let worst = 0

* pad bias across the TIA input's range
foreach level 600 900 1200
  alterparam vin_mv = $level
  reset
  run
  let c_ff = -imag(i(vpad))/(2*pi*1e9)*1e15
  let r_ohm = -1/real(i(vcore_r))
  echo "pad_cap_ff_$level = $&c_ff"
  echo "rd_ohm_$level = $&r_ohm"
  if c_ff > worst
    let worst = c_ff
  end
end
echo "pad_cap_ff = $&worst"
.endc
.end
