# VDD1, the NST-VB boost supply (POST_CTS_TCL: the cells no longer move after CTS).
# pdngen puts no followpins on a third net, so: one Metal3 strap per row at mid-height, a Via2
# where it crosses each NST-VB cell's VDD1 Metal2 bar, a Metal4 spine left of the core joining
# the straps (Via3), and the block pin VDD1 on the spine at the die's bottom edge.
# Then the guard: no VDD/VSS Metal2 or Metal3 (the power grid's via stack pads on the rails)
# may come within the Metal2/Metal3 spacing of any VDD1 shape; the flow stops otherwise.
source [file join [file dirname [info script]] vdd1_check.tcl]
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$block getDefUnits]
set ::ogris_dbu $dbu
proc um {v} { return [expr {round($v * $::ogris_dbu)}] }

set m2 [$tech findLayer Metal2]
set m3 [$tech findLayer Metal3]
set m4 [$tech findLayer Metal4]
set via2 [$tech findVia Via2_YX]
set via3 [$tech findVia Via3_XY]
set net [$block findNet VDD1]
if {$net == "NULL"} { set net [odb::dbNet_create $block VDD1] }
$net setSpecial
$net setSigType POWER

set core [$block getCoreArea]
set half_w [expr {[um $::ogris_vdd1_strap_w_um] / 2}]
set sp_x [expr {[$core xMin] - [um 2.0]}]
set sp_hw [um 0.25]    ;# Metal4 spine: 0.50 um wide
set row_mid [um $::ogris_vdd1_strap_y_um]

set ys {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] ne "ogris12t"} { continue }   ;# kit rows of a hybrid block
  set y [expr {[[$row getBBox] yMin] + $row_mid}]
  if {[lsearch $ys $y] < 0} { lappend ys $y }
}
set ys [lsort -integer $ys]
set sw [odb::dbSWire_create $net ROUTED]
foreach y $ys {
  odb::dbSBox_create $sw $m3 [expr {$sp_x - $sp_hw}] [expr {$y - $half_w}] [$core xMax] [expr {$y + $half_w}] STRIPE
  odb::dbSBox_create $sw $via3 $sp_x $y STRIPE
}
odb::dbSBox_create $sw $m4 [expr {$sp_x - $sp_hw}] 0 [expr {$sp_x + $sp_hw}] [expr {[lindex $ys end] + $half_w}] STRIPE

set bterm [$block findBTerm VDD1]
if {$bterm == "NULL"} {
  set bterm [odb::dbBTerm_create $net VDD1]
  $bterm setSigType POWER
  $bterm setIoType INOUT
  set bpin [odb::dbBPin_create $bterm]
  odb::dbBox_create $bpin $m4 [expr {$sp_x - $sp_hw}] 0 [expr {$sp_x + $sp_hw}] [um 1.0]
  $bpin setPlacementStatus FIRM
}

# a Via2 on every VDD1 pin, where the row's strap crosses the bar; its Metal2 within the bar
foreach bx [$via2 getBoxes] {
  if {[$bx getTechLayer] == $m2} { set v2m2 [list [$bx xMin] [$bx yMin] [$bx xMax] [$bx yMax]] }
}
set n_cells 0
set bars {}
foreach inst [$block getInsts] {
  set it [$inst findITerm VDD1]
  if {$it == "NULL"} { continue }
  $it connect $net
  set b [$it getBBox]
  set x [expr {([$b xMin] + [$b xMax]) / 2}]
  set y [expr {[[$inst getBBox] yMin] + $row_mid}]
  lassign $v2m2 a0 b0 a1 b1
  set v [list [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}]]
  if {![vdd1_within $v [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]]]} {
    error "VDD1: the strap's Via2 of [$inst getName] is not within its VDD1 bar"
  }
  odb::dbSBox_create $sw $via2 $x $y STRIPE
  lappend bars [list $m2 [$b xMin] [$b yMin] [$b xMax] [$b yMax] [$inst getName]]
  incr n_cells
}
foreach y $ys {
  lappend bars [list $m3 [expr {$sp_x - $sp_hw}] [expr {$y - $half_w}] [$core xMax] [expr {$y + $half_w}] strap]
}

# guard: every VDD/VSS shape on Metal2/Metal3 (wires and via pads) keeps the spacing from VDD1
proc via_boxes {sbox} {
  set v [$sbox getTechVia]
  if {$v == "NULL"} { set v [$sbox getBlockVia] }
  set xy [$sbox getViaXY]
  set out {}
  foreach bx [$v getBoxes] {
    set l [$bx getTechLayer]
    if {$l == "NULL"} { continue }
    lappend out [list $l [expr {[$bx xMin] + [lindex $xy 0]}] [expr {[$bx yMin] + [lindex $xy 1]}] \
                      [expr {[$bx xMax] + [lindex $xy 0]}] [expr {[$bx yMax] + [lindex $xy 1]}]]
  }
  return $out
}
set space [um $::ogris_vdd1_space_um]
set n_checked 0
set min_gap ""
foreach pname {VDD VSS} {
  set pn [$block findNet $pname]
  foreach w [$pn getSWires] {
    foreach sb [$w getWires] {
      if {[$sb isVia]} { set shapes [via_boxes $sb] } else {
        set shapes [list [list [$sb getTechLayer] [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]]]
      }
      foreach s $shapes {
        lassign $s l x0 y0 x1 y1
        if {$l != $m2 && $l != $m3} { continue }
        incr n_checked
        foreach bar $bars {
          lassign $bar bl bx0 by0 bx1 by1 who
          if {$bl != $l} { continue }
          set g [vdd1_gap [list $x0 $y0 $x1 $y1] [list $bx0 $by0 $bx1 $by1]]
          if {$g < $space} {
            error "VDD1: $pname [$l getName] at ([expr {double($x0)/$dbu}], [expr {double($y0)/$dbu}]) [expr {double($g)/$dbu}] um from VDD1 ($who), under [expr {double($space)/$dbu}] um: VDD1-$pname short risk"
          }
          if {$min_gap eq "" || $g < $min_gap} { set min_gap $g; set min_at "$pname [$l getName] to VDD1 ($who)" }
        }
      }
    }
  }
}
if {$n_checked == 0 || [llength $bars] == 0} {
  error "VDD1: the guard found [llength $bars] VDD1 shapes and $n_checked VDD/VSS Metal2/Metal3 shapes to check: nothing to judge"
}
puts "VDD1: [llength $ys] row straps, $n_cells NST-VB pins with a Via2; $n_checked VDD/VSS Metal2/Metal3 shapes keep >= [expr {double($space)/$dbu}] um from VDD1"
if {$min_gap ne ""} { puts "VDD1: smallest gap [format %.3f [expr {double($min_gap)/$dbu}]] um, $min_at" }
