ALEC model input: 255 single units of the array, each with its own mismatch draw

.include $SIGNOFF_HEADER
.include inputs.inc
.include units.inc

vgn vgn 0 {gate_voltage}
vcn vcn 0 {cascode_voltage}
vseg seg 0 {segment_voltage}

.control
op
print all > unit_currents.txt
.endc
.end
