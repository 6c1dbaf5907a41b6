# Extract one cell of a GDS into an ngspice netlist with parasitic caps.
# Run by qs/signoff/pex.py, which passes the parameters in the environment:
#   QS_GDS  GDS file   QS_CELL  top cell   QS_OUT  work folder (.ext + .spice)
set gds  $env(QS_GDS)
set cell $env(QS_CELL)
set out  $env(QS_OUT)
cd $out
gds readonly true
gds read $gds
load $cell
select top cell
extract path $out
extract all
# lvs style: flat names, kit device subcircuits; cthresh 0 afterwards puts
# back every parasitic capacitance that the lvs style would drop.
ext2spice lvs
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -p $out -o $out/$cell.spice $cell
quit -noprompt
