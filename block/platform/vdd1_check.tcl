# The VDD1 strap's place, the guard's space, and the decisions of vdd1.tcl as pure procs on
# boxes {x0 y0 x1 y1} (database units); tests/test_13 feeds them boxes at and one grid step past
# each limit, and plants shapes at them in a placed block.

# the space every VDD/VSS Metal2/Metal3 shape keeps from VDD1 (um): Mn.b, Metal2 and Metal3
set ::ogris_vdd1_space_um 0.21
# the Metal3 strap of each row: its centre above the row's bottom edge and its width (um)
set ::ogris_vdd1_strap_y_um 2.52
set ::ogris_vdd1_strap_w_um 0.30

# a box the guard reads: four whole numbers x0 y0 x1 y1 (dbu), x0 <= x1 and y0 <= y1; an error
# naming it otherwise (a box with a corner missing or not a number never passes as a gap)
proc vdd1_box {b} {
  if {[catch {llength $b} n] || $n != 4} { error "VDD1 guard: box {$b} is not x0 y0 x1 y1" }
  foreach v $b {
    if {![string is entier -strict $v]} { error "VDD1 guard: box {$b}: '$v' is not a whole number of dbu" }
  }
  lassign $b x0 y0 x1 y1
  if {$x0 > $x1 || $y0 > $y1} { error "VDD1 guard: box {$b} has x0 > x1 or y0 > y1" }
  return $b
}

# the gap between two boxes as the guard measures it: the larger of the x and y gaps (negative
# when they overlap); the guard stops the flow when it is below the space
proc vdd1_gap {a b} {
  lassign [vdd1_box $a] x0 y0 x1 y1
  lassign [vdd1_box $b] u0 v0 u1 v1
  return [expr {max($u0 - $x1, $x0 - $u1, $v0 - $y1, $y0 - $v1)}]
}

# 1 when box a lies within box b (edges may meet)
proc vdd1_within {a b} {
  lassign [vdd1_box $a] x0 y0 x1 y1
  lassign [vdd1_box $b] u0 v0 u1 v1
  return [expr {$x0 >= $u0 && $y0 >= $v0 && $x1 <= $u1 && $y1 <= $v1}]
}
