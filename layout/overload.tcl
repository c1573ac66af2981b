set cell overload
source layout/common.tcl
begin $cell

# the ports that the integrator reaches from above come first, in the order
# of its wires. iin comes last, so that its gate track crosses no trunk.
channel {vcmi ibias vss vdd over flag flag_n trip_high trip_low pgate high low tail iin}

# sense pair in abba order, in its own well on tail
lassign [region n tail 0.0 {
    {{
        {xmp_sense_low_0 pfet_01v8_lvt 4 1 2 low tail iin}
        {xmp_sense_high_0 pfet_01v8_lvt 4 1 2 high tail vcmi}
        {xmp_sense_high_1 pfet_01v8_lvt 4 1 2 high tail vcmi}
        {xmp_sense_low_1 pfet_01v8_lvt 4 1 2 low tail iin}
    } {tail low high} {iin vcmi}}
}] top

# nmos: bias, sense loads and their copies, then the nand
lassign [region p vss [expr {$top + 2.0}] {
    {{
        {xmn_ref nfet_01v8 2 8 1 pgate vss ibias}
        {xmn_low nfet_01v8 1 4 1 low vss low}
        {xmn_low_copy nfet_01v8 1 4 1 trip_low vss low}
        {xmn_high_copy nfet_01v8 1 4 1 trip_high vss high}
        {xmn_high nfet_01v8 1 4 1 high vss high}
    } {vss pgate low high trip_low trip_high} {ibias low high}}
    {{
        {xmn_nand1 nfet_01v8 0.42 1 1 flag nand_mid trip_low}
        {xmn_nand2 nfet_01v8 0.42 1 1 nand_mid vss trip_high}
        {xmn_inv1 nfet_01v8 0.42 0.15 1 flag_n vss flag}
        {xmn_inv2 nfet_01v8 0.42 0.15 1 over vss flag_n}
    } {vss flag nand_mid flag_n over} {trip_low trip_high flag flag_n}}
}] top

# pmos on vdd: the logic next to its nmos, then the bias mirror
lassign [region n vdd [expr {$top + 2.0}] {
    {{
        {xmp_nand1 pfet_01v8 0.42 1 1 flag vdd trip_low}
        {xmp_nand2 pfet_01v8 0.42 1 1 flag vdd trip_high}
        {xmp_inv1 pfet_01v8 0.84 0.15 1 flag_n vdd flag}
        {xmp_inv2 pfet_01v8 0.84 0.15 1 over vdd flag_n}
    } {vdd flag flag_n over} {trip_low trip_high flag flag_n}}
    {{
        {xmp_ref pfet_01v8 1 4 4 pgate vdd pgate}
        {xmp_tail pfet_01v8 1 4 3 tail vdd pgate}
        {xmp_low pfet_01v8 1 4 2 trip_low vdd pgate}
        {xmp_high pfet_01v8 1 4 2 trip_high vdd pgate}
    } {vdd pgate tail trip_low trip_high} {pgate}}
}] top

# the ports reached from above run up to the cell's upper edge
foreach net {vcmi ibias vss vdd over} {lappend ends($net) [expr {$top + 1.0}]}

trunks
ports {iin vcmi ibias over vdd vss}
finish $cell
