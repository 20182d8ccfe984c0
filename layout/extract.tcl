#-----------------------------------------------------------------------
# extract.tcl  Magic's netlists of the drawn core with capacitance
#-----------------------------------------------------------------------
load nesqo_core
select top cell
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice scale off
ext2spice -o nesqo_core_magic.spice

# capacitors from the flat netlist, one per pair of nets
ext2spice hierarchy off
ext2spice -o nesqo_core_flat.spice
quit -noprompt
