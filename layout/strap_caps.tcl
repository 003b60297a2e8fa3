source [file join [file dirname [info script]] draw.tcl]

# Each cell is flattened and extracted with every capacitor kept, so that the
# macro's RF nets can be set against the stack ports that they join.
foreach cell {antsw_macro tx_stack rx_stack shunt_stack} {
    gds read $cell.gds
}
file mkdir straps
cd straps
foreach cell {antsw_macro tx_stack rx_stack shunt_stack} {
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
