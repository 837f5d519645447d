Bacwin decoupling alone: capacitance, series resistance and the supply impedance behind the bond wire
.include cells/bacwin_decap.spice

* supply through the bond wire, a 1 A probe at the VDD pin, the block's own current sensed
VDD vdd_source 0 {vdd}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1
IPROBE 0 vdd dc 0 ac 1
VSENSE vdd vdd_block 0
XDECAP vdd_block 0 bacwin_decap

.control
op

* block alone, from its own voltage and current
ac lin 1 1e8 1e8
let z_block = v(vdd)/i(vsense)
let c_pf = -1e12/(2*pi*1e8*imag(z_block))
echo "c_pf = $&c_pf"
ac lin 1 1e9 1e9
let z_block = v(vdd)/i(vsense)
let esr_ohm = real(z_block)
echo "esr_ohm = $&esr_ohm"

* what the macro sees at its VDD pin, the source end of the bond wire at AC ground
ac dec 200 1e8 1e10
let z_pin = mag(v(vdd))
let z_peak_ohm = vecmax(z_pin)
let f_peak_ghz = 0
let index = 0
while index < length(z_pin)
  if z_pin[index] >= z_peak_ohm
    let f_peak_ghz = real(frequency[index])/1e9
  end
  let index = index + 1
end
echo "z_peak_ohm = $&z_peak_ohm"
echo "f_peak_ghz = $&f_peak_ghz"
.endc
.end
