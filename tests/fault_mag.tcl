# Magic batch: erase one box of one layer from a copy of a cell's .mag.
#   env FAULT_DIR (folder holding the copy), CELL, FAULT_BOX "layer x0 y0 x1 y1" (um)
set dir $env(FAULT_DIR)
set cell $env(CELL)
lassign $env(FAULT_BOX) layer x0 y0 x1 y1
addpath $dir
load $cell -silent
box ${x0}um ${y0}um ${x1}um ${y1}um
erase $layer
save $dir/$cell.mag
puts "fault: erased $layer $x0 $y0 $x1 $y1"
quit -noprompt
