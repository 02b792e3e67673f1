* slicer: capacitance at lo_p seen by the limiting amplifier, clock held low and high
.include build/corners/stdcells.spice
.include build/subckt/slicer.spice

.param level=0

vsupply vdd 0 {vdd}
vck ck 0 {level*vdd}
vlo_p lo_p 0 dc 1.3 ac 1
vlo_n lo_n 0 dc 1.29
xslicer lo_p lo_n ck q qb vdd 0 slicer

.ac lin 1 1g 1g

.control
set num_threads=1
foreach phase 0 1
  alterparam level=$phase
  reset
  run
  let c_ff = -imag(i(vlo_p))/(2*pi*1e9)*1e15
  echo "input_cap_ff_ck$phase = $&c_ff"
end
.endc
.end
