#-----------------------------------------------------------------------
# extract.tcl  Magic's flat netlist of the drawn core with capacitance
#-----------------------------------------------------------------------
load nesqo_core
select top cell
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice scale off
ext2spice -o nesqo_core_magic.spice
quit -noprompt
