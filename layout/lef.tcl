# LEF of a drawn macro, written by Magic from its GDS: the labels named in LEF_PORTS become pins, in
# that order, and the rest of the cell is one obstruction.
gds read $::env(LEF_GDS)
load $::env(LEF_CELL)
select top cell
set index 0
foreach name $::env(LEF_PORTS) {
    findlabel $name
    port make [incr index]
}
lef write $::env(LEF_OUT) -hide
quit -noprompt
