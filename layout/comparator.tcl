# Comparator layout

# Device sizes from the schematics, um (width per finger)
set tail_w 3.0
set tail_nf 10
set input_w 2.0
set input_fingers 10
set nlatch_w 1.0
set nlatch_nf 2
set platch_w 1.0
set platch_nf 2
set reset_w 1.0
set set_p_w 1.0
set set_n_w 0.3
set setb_p_w 0.3
set setb_n_w 1.0
set drive_p_w 1.0
set drive_n_w 1.0
set keep_p_w 0.3
set keep_n_w 0.15
set unit_w 0.15
set unit_l 0.18
set base_w 2.3

# Placement, um
set pitch 0.51
set input_pitch 1.1
set latch_x 1.2
set reset_rg_x 2.6
set reset_int_x 3.7
set tail_x 3.6
set int_x 4.6
set in_x 5.6
set rg_x 0.6
set latch_edge 7.3
set out_x 3.2
set line 0.3

set gds_file [lindex $argv end]
if {![string match *.gds $gds_file]} {set gds_file build/layout/comparator.gds}

drc off
units microns
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load comparator
box values 0 0 0 0

# Paint one rectangle, corners in any order
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hline {layer y x1 x2} {
    global line
    set h [expr {$line / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vline {layer x y1 y2} {
    global line
    set h [expr {$line / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y {half_x 0.15} {half_y 0.15}} {
    rect metal1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Vias from metal "from" up to metal "to" at x y, each with its minimum pads
# The lowest metal is a vertical stub or pin and the highest a horizontal
# track, so each gets its 0.05 um end cap along its own run. A metal strictly
# between the two is a lone pad, so it is stretched (dir) to the 0.144 um2
# minimum area.
proc stack {x y from to {dir right}} {
    for {set m $from} {$m < $to} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    for {set m $from} {$m <= $to} {incr m} {
        if {$m == $from} {
            set half [expr {$m == 1 ? 0.105 : 0.1}]
            rect metal$m [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
        } elseif {$m == $to && $to == 2} {
            rect metal$m [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        } elseif {$m == $to} {
            rect metal$m [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
        } else {
            switch $dir {
                right {rect metal$m [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.59}] [expr {$y + 0.1}]}
                left {rect metal$m [expr {$x - 0.59}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]}
                down {rect metal$m [expr {$x - 0.1}] [expr {$y - 0.59}] [expr {$x + 0.1}] [expr {$y + 0.15}]}
                up {rect metal$m [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.59}]}
            }
        }
    }
}

# A vertical stub is kept 0.72 um long for the minimum area.
proc stub {x y1 y2} {
    if {abs($y2 - $y1) < 0.52} {
        set y2 [expr {$y2 < $y1 ? $y1 - 0.52 : $y1 + 0.52}]
    }
    track metal2 $x $y1 $x $y2
}

proc track {layer x1 y1 x2 y2} {
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y1 - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y1 + 0.1}]
    } else {
        rect $layer [expr {$x1 - 0.1}] [expr {min($y1, $y2) - 0.1}] [expr {$x1 + 0.1}] [expr {max($y1, $y2) + 0.1}]
    }
}

# Place a standard cell with its lower-left corner at x y, or mirrored into that box
proc cell {name x y {mirror 0}} {
    global cell_width
    if {$mirror} {
        getcell sg13g2_$name h child $cell_width($name) 0 parent $x $y
    } else {
        getcell sg13g2_$name child 0 0 parent $x $y
    }
}

# Label a port on metal
proc pin {name layer x y} {
    box values $x $y $x $y
    label $name c $layer
    port make
}

# Place a kit transistor with its diffusion centred on cx cy
# Gate contacts sit on one side (pads top or bottom), so the cell's outline
# reaches 0.37 um past the diffusion there and 0.18 um (poly) or 0.31 um
# (n-well) on the other side.
proc fet {name type w nf cx cy flip pads {corner {}} {l 0.13}} {
    set shift [expr {(0.37 - ([string match *pmos $type] ? 0.31 : 0.18)) / 2.0}]
    if {$pads eq "top"} {
        set contacts {topc 1 botc 0}
    } elseif {$pads eq "bottom"} {
        set contacts {topc 0 botc 1}
        set shift [expr {-$shift}]
    } else {
        set contacts {topc 0 botc 0}
        set shift 0
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 \
        viasrc 0 viadrn 0 viagate 0 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$flip} {sideways}
    if {$corner ne ""} {
        # Put the cell's origin on cx cy, its outline's corner being known
        move to [expr {$cx + [lindex $corner 0]}] [expr {$cy + [lindex $corner 1]}]
    } else {
        move to [expr {$cx - ($x2 - $x1) / 2.0}] [expr {$cy + $shift - ($y2 - $y1) / 2.0}]
    }
    select clear
}

# Source/drain strip k and gate k of a placed transistor
proc strip {cx nf k flip} {
    global pitch
    expr {$cx + ($flip ? -1 : 1) * ($k - $nf / 2.0) * $pitch}
}

proc gate {cx nf k flip} {
    global pitch
    expr {$cx + ($flip ? -1 : 1) * ($k + 0.5 - $nf / 2.0) * $pitch}
}

# Centre of the gate contact pad
proc pad {cy w pads} {
    expr {$pads eq "top" ? $cy + $w / 2.0 + 0.22 : $cy - $w / 2.0 - 0.22}
}

# Poly contact with a via up to Metal2
proc gate_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    via1 $x $y 0.16 0.16
}

# Substrate or well tie row under a Metal1 rail
proc tie {kind x1 x2 y} {
    if {$kind eq "sub"} {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    } else {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    }
    rect metal1 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Rows of the StrongARM, from the VDDA rail up to the VSS rail
set vdda_y 0.0
set pmos_y 1.6
set clk_low_y 2.7
set rgn_cross_y 3.25
set rgp_cross_y 3.8
set clk_high_y 4.35
set nlatch_y 5.15
set inp_low_y 6.0
set inn_low_y 6.55
set lower_pair_y 8.32
set upper_pair_y 10.92
set inp_high_y 12.69
set inn_high_y 13.24
set clk_tail_y 13.8
set tail_y 15.6
set vss_y 17.8

# Rows of the SR latch below the VDDA rail: PMOS diffusions end at one line, NMOS
# diffusions start at another, and the gap between them holds the poly gates and
# one Metal2 slot per net.
set wide_p [expr {max($set_p_w, $setb_p_w, $drive_p_w, $keep_p_w)}]
set wide_n [expr {max($set_n_w, $setb_n_w, $drive_n_w, $keep_n_w)}]
set latch_p_edge [expr {$vdda_y - 0.75 - $wide_p}]
set slot_pitch 0.51
foreach name {rg set_p set_n setb out_p out_n} k {1 2 3 4 5 6} {
    set ${name}_slot [expr {$latch_p_edge - 0.0 - $k * $slot_pitch}]
}
set latch_n_edge [expr {$out_n_slot - 0.5}]
set latch_vss_y [expr {$latch_n_edge - 0.75 - $wide_n}]

# Rails and ties
tie well [expr {-$latch_edge}] $latch_edge $vdda_y
set strap_x [expr {$latch_edge + 0.35}]
tie sub [expr {-$strap_x - 0.3}] [expr {$strap_x + 0.3}] $vss_y
tie sub [expr {-$strap_x - 0.3}] [expr {$strap_x + 0.3}] $latch_vss_y
rect nwell [expr {-$latch_edge - 0.3}] [expr {$latch_p_edge - 0.35}] [expr {$latch_edge + 0.3}] [expr {$pmos_y + $reset_w / 2.0 + 0.45}]

# Tail, gate contacts towards the pair, sources up to the VSS rail
fet xm0 sg13_lv_nmos $tail_w $tail_nf 0 $tail_y 0 bottom
set tail_top [expr {$tail_y + $tail_w / 2.0 - 0.07}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    set x [strip 0 $tail_nf $k 0]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.13}] $tail_top [expr {$x + 0.13}] [expr {$vss_y - 0.3}]
    } else {
        via1 $x $tail_y
    }
}
hline metal2 $tail_y [expr {-$tail_x}] $tail_x
set pad_y [pad $tail_y $tail_w bottom]
rect metal1 [strip 0 $tail_nf 0 0] [expr {$pad_y - 0.08}] [strip 0 $tail_nf $tail_nf 0] [expr {$pad_y + 0.08}]
# Keep the CLKC via clear of the TAIL strips above it
via1 0 $clk_tail_y 0.15 0.11
rect metal2 -0.22 [expr {$clk_tail_y - 0.18}] 0.22 [expr {$clk_tail_y + 0.18}]
via2 0 $clk_tail_y

# Input pair: ABBA over BAAB with a dummy at each end, A = M1 on INP, B = M2 on INN
# INTP runs above each row and INTN below it, so that each faces the gate line
# of its own input once, both at the strip ends, away from TAIL in the middle.
set upper_row {dummy}
set lower_row {dummy}
for {set i 0} {$i < $input_fingers} {incr i} {
    set a_first [expr {($i % 4) == 0 || ($i % 4) == 3}]
    lappend upper_row [expr {$a_first ? "a" : "b"}]
    lappend lower_row [expr {$a_first ? "b" : "a"}]
}
lappend upper_row dummy
lappend lower_row dummy
set half_row [expr {$input_pitch * ($input_fingers + 1) / 2.0}]
set row_end [expr {$half_row - $input_pitch}]
foreach {row y pads} [list $upper_row $upper_pair_y top $lower_row $lower_pair_y bottom] {
    set i 0
    foreach kind $row {
        set x [expr {$i * $input_pitch - $half_row}]
        set flip [expr {$x > 0}]
        fet xpair_${pads}_$i sg13_lv_nmos $input_w 1 $x $y $flip $pads
        set drain [strip $x 1 0 $flip]
        set source [strip $x 1 1 $flip]
        set pad_y [pad $y $input_w $pads]
        if {$kind eq "dummy"} {
            # Tie gate, source and drain of the dummy to VSS
            set strip_end [expr {$pads eq "top" ? $y + $input_w / 2.0 - 0.2 : $y - $input_w / 2.0 + 0.2}]
            rect metal1 [expr {min($drain, $source) - 0.13}] $strip_end [expr {max($drain, $source) + 0.13}] [expr {$pad_y + ($pads eq "top" ? 0.08 : -0.08)}]
            set outer [expr {$x > 0 ? max($drain, $source) : min($drain, $source)}]
            rect metal1 [expr {$outer - 0.13}] $y [expr {$outer + 0.13}] [expr {$vss_y - 0.3}]
        } else {
            # Drains to INTP/INTN, sources to TAIL, gates to INP/INN
            set int_y [expr {$kind eq "a" ? $y + 0.75 : $y - 0.75}]
            via1 $drain $int_y
            via1 $source $y
            if {$pads eq "top"} {
                set gate_y [expr {$kind eq "a" ? $inp_high_y : $inn_high_y}]
            } else {
                set gate_y [expr {$kind eq "a" ? $inp_low_y : $inn_low_y}]
            }
            rect metal1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $gate_y
            via1 $x $gate_y
        }
        incr i
    }
    set intp_y [expr {$y + 0.75}]
    set intn_y [expr {$y - 0.75}]
    hline metal2 $intp_y [expr {-$row_end - 0.26}] [expr {$row_end + 0.26}]
    hline metal2 $y [expr {-$row_end - 0.26}] [expr {$row_end + 0.26}]
    hline metal2 $intn_y [expr {-$row_end - 0.26}] [expr {$row_end + 0.26}]
    via2 [expr {-$int_x}] $intp_y
    via2 $int_x $intn_y
}

# Gate lines of the pair, INP from the left, INN from the right
foreach y [list $inp_high_y $inp_low_y] {
    hline metal2 $y [expr {-$in_x}] $row_end
    via2 [expr {-$in_x}] $y
}
foreach y [list $inn_high_y $inn_low_y] {
    hline metal2 $y [expr {-$row_end}] $in_x
    via2 $in_x $y
}
vline metal3 [expr {-$in_x}] $inp_low_y $inp_high_y
vline metal3 $in_x $inn_low_y $inn_high_y

# Tail and integration nodes down the sides
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    vline metal3 $x $lower_pair_y $tail_y
    foreach y [list $lower_pair_y $upper_pair_y $tail_y] {via2 $x $y}
}

# Latch and reset devices, left half on INTP/RGP, right half mirrored
# The NMOS latch has its gate contacts down and the PMOS row up, so each
# inverter's gates join in one Metal1 block between the rows.
foreach side {-1 1} {
    set flip [expr {$side > 0}]
    set latch [expr {$side * $latch_x}]
    set reset_rg [expr {$side * $reset_rg_x}]
    set reset_int [expr {$side * $reset_int_x}]
    set rg [expr {$side * $rg_x}]
    set int [expr {$side * $int_x}]
    set n [expr {$flip ? "n" : "p"}]
    fet xnlatch_$n sg13_lv_nmos $nlatch_w $nlatch_nf $latch $nlatch_y $flip bottom
    fet xplatch_$n sg13_lv_pmos $platch_w $platch_nf $latch $pmos_y $flip top
    fet xreset_rg_$n sg13_lv_pmos $reset_w 1 $reset_rg $pmos_y $flip top
    fet xreset_int_$n sg13_lv_pmos $reset_w 1 $reset_int $pmos_y $flip top

    # Latch drains and sources
    set rg_row [expr {$nlatch_y + 0.26}]
    set int_row [expr {$nlatch_y - 0.26}]
    foreach k {0 2} {via1 [strip $latch $nlatch_nf $k $flip] $rg_row}
    via1 $latch $int_row
    hline metal2 $rg_row [strip $latch $nlatch_nf 0 $flip] $rg
    hline metal2 $int_row $int $latch
    via2 $rg $rg_row
    via2 $int $int_row

    # PMOS drains, sources down to the VDDA rail
    set prg_row [expr {$pmos_y + 0.26}]
    set pint_row [expr {$pmos_y - 0.26}]
    foreach k {0 2} {via1 [strip $latch $platch_nf $k $flip] $prg_row}
    via1 [strip $reset_rg 1 0 $flip] $prg_row
    hline metal2 $prg_row [strip $reset_rg 1 0 $flip] $rg
    via2 $rg $prg_row
    via1 [strip $reset_int 1 0 $flip] $pint_row
    hline metal2 $pint_row [strip $reset_int 1 0 $flip] $int
    via2 $int $pint_row
    set strip_low [expr {$pmos_y - $platch_w / 2.0 + 0.07}]
    foreach x [list $latch [strip $reset_rg 1 1 $flip] [strip $reset_int 1 1 $flip]] {
        rect metal1 [expr {$x - 0.13}] $strip_low [expr {$x + 0.13}] [expr {$vdda_y + 0.3}]
    }

    # Inverter gates in one block, reached by the other side's cross line
    set low_pad [pad $pmos_y $platch_w top]
    set high_pad [pad $nlatch_y $nlatch_w bottom]
    rect metal1 [expr {[gate $latch 2 0 0] - 0.13}] [expr {$low_pad - 0.08}] [expr {[gate $latch 2 1 0] + 0.13}] [expr {$high_pad + 0.08}]
    set cross_y [expr {$flip ? $rgp_cross_y : $rgn_cross_y}]
    via1 $latch $cross_y
    hline metal2 $cross_y $latch [expr {-$rg}]

    # Reset gates on CLKC
    foreach x [list $reset_rg $reset_int] {
        rect metal1 [expr {$x - 0.13}] $low_pad [expr {$x + 0.13}] $clk_low_y
        via1 $x $clk_low_y
    }

    # Regeneration and integration nodes down the cell
    vline metal3 $rg $rg_row $rg_slot
    via2 [expr {-$rg}] $cross_y
    vline metal3 $int $pint_row [expr {$vss_y + 1.8}]
}

# CLKC along the axis, with a twin line above the cross lines for equal neighbours
hline metal2 $clk_low_y [expr {-$reset_int_x}] $reset_int_x
hline metal2 $clk_high_y [expr {-$reset_int_x}] $reset_int_x
foreach y [list $clk_low_y $clk_high_y] {via2 0 $y}
vline metal3 0 [expr {$latch_vss_y - 0.4}] $clk_tail_y

# VSS straps joining the latch rail to the StrongARM rail along both edges
foreach side {-1 1} {
    set x [expr {$side * $strap_x}]
    rect metal2 [expr {$x - 0.3}] $latch_vss_y [expr {$x + 0.3}] $vss_y
    foreach y [list $latch_vss_y $vss_y] {
        rect via1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# SR latch: columns of one PMOS over one NMOS with a shared poly gate
# Single devices face their drain outwards and their gate contact inwards. The
# drivers are two-finger stacks whose inner gate crosses under the output strip.
proc column {name p_w n_w nf x flip gates} {
    global latch_p_edge latch_n_edge vdda_y latch_vss_y slot_pitch
    set p_y [expr {$latch_p_edge + $p_w / 2.0}]
    set n_y [expr {$latch_n_edge - $n_w / 2.0}]
    fet x${name}_p sg13_lv_pmos $p_w $nf $x $p_y $flip none
    fet x${name}_n sg13_lv_nmos $n_w $nf $x $n_y $flip none

    # Sources to the rails, drain strips joined across the gap
    # A driver stack has its PMOS output on the outer strip and its NMOS output
    # on the inner one, so that both gates of a column share one net, and the
    # output jogs across under the first slot.
    set source [strip $x $nf 0 $flip]
    set out [strip $x $nf $nf $flip]
    set p_source [expr {$nf > 1 ? $out : $source}]
    set p_out [expr {$nf > 1 ? $source : $out}]
    rect metal1 [expr {$p_source - 0.13}] $p_y [expr {$p_source + 0.13}] [expr {$vdda_y - 0.3}]
    rect metal1 [expr {$source - 0.13}] $n_y [expr {$source + 0.13}] [expr {$latch_vss_y + 0.3}]
    if {$nf > 1} {
        set jog [expr {$latch_p_edge - $slot_pitch}]
        rect metal1 [expr {$p_out - 0.13}] [expr {$jog - 0.08}] [expr {$p_out + 0.13}] $p_y
        rect metal1 [expr {min($p_out, $out) - 0.13}] [expr {$jog - 0.08}] [expr {max($p_out, $out) + 0.13}] [expr {$jog + 0.08}]
        rect metal1 [expr {$out - 0.13}] $n_y [expr {$out + 0.13}] [expr {$jog + 0.08}]
    } else {
        rect metal1 [expr {$out - 0.13}] $n_y [expr {$out + 0.13}] $p_y
    }

    # Gates through the gap, each out to its contact on its net's slot
    set k 0
    foreach {slot contact_x} $gates {
        set g [gate $x $nf $k $flip]
        rect poly [expr {$g - 0.065}] [expr {$latch_n_edge + 0.05}] [expr {$g + 0.065}] [expr {$latch_p_edge - 0.05}]
        rect poly $g [expr {$slot - 0.15}] $contact_x [expr {$slot + 0.15}]
        gate_contact $contact_x $slot
        incr k
    }
    return $out
}

foreach side {-1 1} {
    set flip [expr {$side < 0 ? 0 : 1}]
    set single [expr {1 - $flip}]
    set s [expr {$side < 0 ? "p" : "n"}]
    set o [expr {$side < 0 ? "n" : "p"}]
    set own_set [set set_${s}_slot]
    set other_set [set set_${o}_slot]
    set own_out [set out_${s}_slot]
    set other_out [set out_${o}_slot]
    set set_drain [column set_$s $set_p_w $set_n_w 1 [expr {$side * 1.1}] $single [list $rg_slot [expr {$side * $rg_x}]]]
    set setb_drain [column setb_$s $setb_p_w $setb_n_w 1 [expr {$side * 2.5}] $single [list $own_set [expr {$side * 2.0}]]]
    set drive_drain [column drive_$s $drive_p_w $drive_n_w 2 [expr {$side * 4.6}] $flip [list $setb_slot [expr {$side * 5.35}] $other_set [expr {$side * 3.6}]]]
    set keep_drain [column keep_$s $keep_p_w $keep_n_w 1 [expr {$side * 6.5}] $single [list $other_out [expr {$side * 6.05}]]]
    via2 [expr {$side * $rg_x}] $rg_slot
    rect metal2 [expr {$side * $rg_x - 0.26}] [expr {$rg_slot - 0.15}] [expr {$side * $rg_x + 0.26}] [expr {$rg_slot + 0.15}]

    # Slots: SET to its second inverter and across to the other driver,
    # SETB to its driver, OUT to its keeper, across to the other keeper and down
    via1 $set_drain $own_set
    hline metal2 $own_set [expr {$side * 2.0}] [expr {-$side * 3.6}]
    via1 $setb_drain $setb_slot
    hline metal2 $setb_slot $setb_drain [expr {$side * 5.35}]
    via1 $drive_drain $own_out
    via1 $keep_drain $own_out
    hline metal2 $own_out $keep_drain [expr {-$side * 6.05}]
    via2 [expr {$side * $out_x}] $own_out
    vline metal3 [expr {$side * $out_x}] $own_out [expr {$latch_vss_y - 0.4}]
}

# Trim bank above the VSS rail: the unit capacitors stand in four columns about
# the axis, INTP units left of it and INTN units right of it, each pair of
# columns facing its INT bar, with a substrate tie column on the axis. The
# segment drivers (inverter and a21oi, one tile each) sit in rows left and right
# of the columns, four tiles a side in each of four bands. Each band has a
# channel under its row with eight slots: right tiles use slots 0-3, left tiles
# slots 4-7, a tile's local line on Metal3 and its line across the axis on
# Metal4. The band's decoder lines run on Metal5 in the slots the other side uses.
set cell_width(inv_1) 1.44
set cell_width(a21oi_1) 2.4
set cell_width(fill_1) 0.48
set tile_width 3.84
set bands 4
set tiles 4
set slot_pitch 0.42
set band_pitch 7.58
set bank_y [expr {$vss_y + 1.0}]
set near_x 3.2
set bar_x $int_x
set far_x [expr {2 * $bar_x - $near_x}]
set tile_x0 8.8

# Slot y of band b, and the bottom rail of its row
proc slot {b s} {
    global bank_y band_pitch slot_pitch
    expr {$bank_y + $b * $band_pitch + 0.3 + $s * $slot_pitch}
}
proc row_y {b} {
    global bank_y band_pitch
    expr {$bank_y + $b * $band_pitch + 3.5}
}

# Left edge of tile j on side -1 or 1
proc tile_x {side j} {
    global tile_x0 tile_width
    expr {$side > 0 ? $tile_x0 + $j * $tile_width : -$tile_x0 - ($j + 1) * $tile_width}
}

# Unit capacitors: column at cx, control strips joined and run to stub_x,
# gate pads joined and run to the INT bar
proc unit {name nf cx y stub_x} {
    global bar_x unit_w unit_l
    set side [expr {$cx > 0 ? 1 : -1}]
    set pitch [expr {$unit_l + 0.44}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
    fet $name sg13_lv_nmos $unit_w $nf $cx $y 0 top [list [expr {-$half}] -0.39] $unit_l
    set span [expr {$nf * $pitch / 2.0 + 0.13}]

    # Join the control strips 0.4 um below the device, away from the INT pads
    set strip_y [expr {$y - 0.135}]
    set control_y [expr {$y - 0.55}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$x - 0.13}] [expr {$control_y - 0.08}] [expr {$x + 0.13}] $strip_y
    }
    rect metal1 [expr {$cx - $span}] [expr {$control_y - 0.08}] [expr {$cx + $span}] [expr {$control_y + 0.08}]
    rect metal1 $stub_x [expr {$control_y - 0.08}] [expr {$cx + ($stub_x > $cx ? $span : -$span)}] [expr {$control_y + 0.08}]
    set pad_y [expr {$y + 0.235}]
    set bar [expr {$side * $bar_x}]
    set reach [expr {$nf == 1 ? 0.13 : $pitch / 2.0 + 0.13}]
    rect metal1 [expr {$cx - $reach}] [expr {$pad_y - 0.08}] [expr {$cx + $reach}] [expr {$pad_y + 0.08}]
    rect metal1 $bar [expr {$pad_y - 0.08}] [expr {$cx + ($bar > $cx ? $reach : -$reach)}] [expr {$pad_y + 0.08}]
    return $control_y
}

# Substrate ties on the axis and the INT bars
set bank_top [expr {$bank_y + $bands * $band_pitch}]
rect psd -0.45 [expr {$vss_y + 0.25}] 0.45 $bank_top
rect psc -0.3 [expr {$vss_y + 0.4}] 0.3 [expr {$bank_top - 0.15}]
rect metal1 -0.4 [expr {$vss_y + 0.3}] 0.4 $bank_top
foreach side {-1 1} {
    rect metal1 [expr {$side * $bar_x - 0.15}] [expr {$bank_y + 0.5}] [expr {$side * $bar_x + 0.15}] [expr {$bank_top - 0.5}]
}

# Base loads above the columns: gate on the INT bar, source and drain on VSS
set base_y [expr {$bank_top + 1.5}]
rect metal1 -0.4 $bank_top 0.4 [expr {$base_y - 0.5}]
foreach side {-1 1} {
    set x [expr {$side * $near_x}]
    fet xbase_$side sg13_lv_nmos $base_w 1 $x $base_y 0 top
    set low [expr {$base_y - $base_w / 2.0}]
    rect metal1 [expr {$x - 0.385}] [expr {$low - 0.1}] [expr {$x + 0.385}] [expr {$low + 0.14}]
    rect metal1 [expr {$side * 0.4}] [expr {$low - 0.1}] $x [expr {$low + 0.14}]
    set pad_y [pad $base_y $base_w top]
    rect metal1 [expr {$side * $bar_x}] [expr {$pad_y - 0.08}] $x [expr {$pad_y + 0.08}]
    rect metal1 [expr {$side * $bar_x - 0.15}] [expr {$bank_top - 0.6}] [expr {$side * $bar_x + 0.15}] [expr {$pad_y + 0.08}]
}

for {set b 0} {$b < $bands} {incr b} {
    for {set j 0} {$j < $tiles} {incr j} {
        set y [expr {$bank_y + $b * $band_pitch + 0.8 + 1.9 * $j}]
        foreach side {-1 1} {
            # Near column (crossing line) and far column (local line)
            set s [expr {$side > 0 ? "n" : "p"}]
            set near_stub [expr {$side * ($near_x - 0.7 - 0.45 - 0.42 * $j)}]
            set far_stub [expr {$side * ($far_x + 0.7 + 0.45 + 0.42 * $j)}]
            # Unit 0 of each side (TRIM0) is a single finger for the first left tile
            set unit0 [expr {$b == 0 && $j == 3}]
            set near_nf [expr {$unit0 && $side > 0 ? 1 : 2}]
            set far_nf [expr {$unit0 && $side < 0 ? 1 : 2}]
            set near_y [unit xunit_${s}near_${b}_$j $near_nf [expr {$side * $near_x}] $y $near_stub]
            set far_y [unit xunit_${s}far_${b}_$j $far_nf [expr {$side * $far_x}] $y $far_stub]

            # The near column feeds the tiles on the other side
            set own [expr {$side > 0 ? $j : 4 + $j}]
            set other [expr {$side > 0 ? 4 + $j : $j}]
            stack $near_stub $near_y 1 2
            stub $near_stub $near_y [slot $b $other]
            stack $near_stub [slot $b $other] 2 4 down
            stack $far_stub $far_y 1 2
            stub $far_stub $far_y [slot $b $own]
            stack $far_stub [slot $b $own] 2 3
        }
    }
}

# Segment tiles: an inverter (mirrored) and an a21oi, or for TRIM0 two
# inverters. Pin offsets in a tile: inverter Y 0.47, inverter A 1.0, B1 1.9,
# a21oi Y 2.405, A1 2.89, A2 3.38.
set pin_offsets {inv_y 0.47 inv_a 1.0 b1 1.9 y 2.405 a1 2.89 a2 3.38}
for {set b 0} {$b < $bands} {incr b} {
    set ry [row_y $b]
    foreach side {-1 1} {
        for {set j 0} {$j < $tiles} {incr j} {
            set tx [tile_x $side $j]
            array set at {}
            foreach {name offset} $pin_offsets {set at($name) [expr {$tx + $offset}]}
            set trim0 [expr {$b == 0 && $side < 0 && $j == 3}]
            cell inv_1 $tx $ry 1
            if {$trim0} {
                cell inv_1 [expr {$tx + 1.44}] $ry
                cell fill_1 [expr {$tx + 2.88}] $ry
                cell fill_1 [expr {$tx + 3.36}] $ry
            } else {
                cell a21oi_1 [expr {$tx + 1.44}] $ry
            }

            # Lines to the capacitor columns: the tile's local line on Metal3,
            # its line across the axis on Metal4
            set own [expr {$side > 0 ? $j : 4 + $j}]
            set own_y [slot $b $own]
            set near_stub [expr {-$side * ($near_x - 1.15 - 0.42 * $j)}]
            set far_stub [expr {$side * ($far_x + 1.15 + 0.42 * $j)}]
            set inv_y [expr {$ry + 1.0}]
            stack $at(inv_y) $inv_y 1 2
            stub $at(inv_y) $inv_y $own_y
            stack $at(inv_a) [expr {$ry + 1.685}] 1 2
            stub $at(inv_a) [expr {$ry + 1.685}] $own_y
            stack $at(y) [expr {$ry + 1.0}] 1 2
            stub $at(y) [expr {$ry + 1.0}] $own_y
            if {$side > 0} {
                # capN local on Metal3, capP across on Metal4
                stack $at(inv_y) $own_y 2 3
                track metal3 $far_stub $own_y $at(inv_y) $own_y
                stack $at(inv_a) $own_y 2 4 right
                stack $at(y) $own_y 2 4 right
                track metal4 $near_stub $own_y $at(y) $own_y
            } else {
                # capP local on Metal3, capN across on Metal4
                stack $at(inv_a) $own_y 2 3
                stack $at(y) $own_y 2 3
                track metal3 $far_stub $own_y $at(inv_a) $own_y
                stack $at(inv_y) $own_y 2 4 left
                track metal4 $near_stub $own_y $at(inv_y) $own_y
            }

            # Decoder inputs: B1 and A1 to the band's Metal5 lines, A2 up its column
            set band_slot [expr {$side > 0 ? 4 : 0}]
            if {$trim0} {
                stack $at(b1) [expr {$ry + 1.685}] 1 2
                stub $at(b1) [expr {$ry + 1.685}] [slot $b 2]
                stack $at(b1) [slot $b 2] 2 5 right
            } else {
                stack $at(b1) [expr {$ry + 1.6}] 1 2
                stub $at(b1) [expr {$ry + 1.6}] [slot $b $band_slot]
                stack $at(b1) [slot $b $band_slot] 2 5 right
                stack $at(a1) [expr {$ry + 1.6}] 1 2
                stub $at(a1) [expr {$ry + 1.6}] [slot $b [expr {$band_slot + 1}]]
                stack $at(a1) [slot $b [expr {$band_slot + 1}]] 2 5 right
                stack $at(a2) [expr {$ry + 1.69}] 1 2
            }
        }
    }
}

# The decoder row sits above the bands with eleven slots under it for its
# outputs and five over it for TRIM5..TRIM1.
set decoder_channel [expr {$bank_y + $bands * $band_pitch}]
set decoder_y [expr {$decoder_channel + 5.0}]
proc out_slot {s} {
    global decoder_channel slot_pitch
    expr {$decoder_channel + 0.3 + $s * $slot_pitch}
}
proc in_slot {s} {
    global decoder_y slot_pitch
    expr {$decoder_y + 3.78 + 0.6 + $s * $slot_pitch}
}

# The bands are the decoder's rows r and the tile positions its columns c:
# left position j is column 3-j, right position j column 4+j. A2 of each
# position runs up through the bands on Metal2 to its column line; column 0
# takes VDDA from the top rail of the last band.
proc column_of {side j} {expr {$side < 0 ? 3 - $j : 4 + $j}}
foreach side {-1 1} {
    for {set j 0} {$j < $tiles} {incr j} {
        set x [expr {[tile_x $side $j] + 3.38}]
        set c [column_of $side $j]
        if {$c == 0} {
            set top [expr {[row_y [expr {$bands - 1}]] + 3.78}]
            track metal2 $x [expr {[row_y 0] + 1.69}] $x $top
            stack $x $top 1 2
        } else {
            track metal2 $x [expr {[row_y 0] + 1.69}] $x [out_slot [expr {$c + 2}]]
        }
    }
}

# Decoder cells: cell, output slot, input nets and pins {x y ?x of its stub?} in
# the same order, output pin. Slots 0 and 1 carry ABOVE0 (rows above 0) and
# ABOVE2 on Metal4 to both edges, slot 2 TRIM5, slots 3 to 9 the column lines
# COL1..COL7 (TRIM3..TRIM1 at least c) on Metal3, slot 10 the o21ai output.
# The or2 inputs lie 0.1 um apart in x, so A's stub rises 0.5 um to the right.
set decoder {
    or2_1 0 {T5 T4} {{1.05 1.765 1.55} {0.95 2.39}} {1.975 2.8}
    and2_1 1 {T5 T4} {{0.3 0.68} {0.975 1.65}} {2.16 2.6}
    or3_1 3 {T3 T2 T1} {{1.905 1.70} {1.325 1.70} {0.565 1.70}} {2.875 2.69}
    or2_1 4 {T3 T2} {{1.05 1.765 1.55} {0.95 2.39}} {1.975 2.8}
    a21o_1 5 {T3 T2 T1} {{1.9 1.76} {2.4 1.76} {2.935 0.685}} {0.325 2.6}
    buf_1 6 {T3} {{0.48 2.095}} {1.45 2.6}
    o21ai_1 10 {T2 T1 T3} {{0.42 1.72} {0.94 1.72} {1.44 1.72}} {1.98 1.5}
    inv_1 7 {} {} {0.97 2.5}
    and2_1 8 {T3 T2} {{0.3 0.68} {0.975 1.65}} {2.16 2.6}
    and3_1 9 {T3 T2 T1} {{0.6 0.63} {1.325 1.69} {1.91 1.68}} {2.92 2.7}
}
set cell_width(or3_1) 3.36
set cell_width(or2_1) 2.4
set cell_width(a21o_1) 3.36
set cell_width(buf_1) 1.92
set cell_width(o21ai_1) 2.4
set cell_width(and2_1) 2.4
set cell_width(and3_1) 3.36
set decoder_width 0
foreach {name slot inputs pins output} $decoder {set decoder_width [expr {$decoder_width + $cell_width($name)}]}
set decoder_half [expr {$decoder_width / 2.0}]

# Rails of the tile rows, fed by straps on the outer edges from the VDDA and VSS rails
set rail_end 25.35
set vss_strap 24.55
set vdd_strap 25.15
foreach side {-1 1} {
    set rows {}
    for {set b 0} {$b < $bands} {incr b} {lappend rows [row_y $b] [expr {$tile_x0 + $tiles * $tile_width}]}
    lappend rows $decoder_y $decoder_half
    foreach {y inner} $rows {
        foreach rail [list $y [expr {$y + 3.78}]] {
            rect metal1 [expr {$side * $inner}] [expr {$rail - 0.22}] [expr {$side * $rail_end}] [expr {$rail + 0.22}]
        }
        rect via1 [expr {$side * $vss_strap - 0.1}] [expr {$y - 0.1}] [expr {$side * $vss_strap + 0.1}] [expr {$y + 0.1}]
        rect via1 [expr {$side * $vdd_strap - 0.1}] [expr {$y + 3.68}] [expr {$side * $vdd_strap + 0.1}] [expr {$y + 3.88}]
    }
    rect metal1 [expr {$side * $strap_x}] [expr {$vss_y - 0.4}] [expr {$side * $rail_end}] [expr {$vss_y + 0.4}]
    rect metal1 [expr {$side * $latch_edge}] [expr {$vdda_y - 0.4}] [expr {$side * $rail_end}] [expr {$vdda_y + 0.4}]
    rect via1 [expr {$side * $vss_strap - 0.1}] [expr {$vss_y - 0.1}] [expr {$side * $vss_strap + 0.1}] [expr {$vss_y + 0.1}]
    rect via1 [expr {$side * $vdd_strap - 0.1}] [expr {$vdda_y - 0.1}] [expr {$side * $vdd_strap + 0.1}] [expr {$vdda_y + 0.1}]
    set top [expr {$decoder_y + 3.78}]
    rect metal2 [expr {$side * $vss_strap - 0.15}] [expr {$vss_y - 0.3}] [expr {$side * $vss_strap + 0.15}] [expr {$top - 0.2}]
    rect metal2 [expr {$side * $vdd_strap - 0.15}] [expr {$vdda_y - 0.3}] [expr {$side * $vdd_strap + 0.15}] [expr {$top + 0.2}]
}

# Row lines down the outer edges on Metal4, into each band on Metal5: ABOVE0,
# ABOVE2 and TRIM5 (rows above 1). Band r takes the line for rows above r on
# B1 and for rows above r-1 on A1; above 3 is VSS, above -1 is VDDA.
proc edge_x {side i} {expr {$side * (25.8 + 0.42 * $i)}}
set above {0 2 1 vss}
set reached {vdda 0 2 1}
foreach side {-1 1} {
    for {set i 0} {$i < 3} {incr i} {
        track metal4 [edge_x $side $i] [slot 0 0] [edge_x $side $i] [out_slot $i]
    }
    for {set b 0} {$b < $bands} {incr b} {
        set first [expr {$side < 0 ? 0 : 4}]
        set inner [expr {[tile_x $side 0] + 1.9}]
        foreach s [list $first [expr {$first + 1}]] line [list [lindex $above $b] [lindex $reached $b]] {
            set y [slot $b $s]
            switch $line {
                vdda {set x [expr {$side * $vdd_strap}]}
                vss {set x [expr {$side * $vss_strap}]}
                default {set x [edge_x $side $line]}
            }
            track metal5 $x $y [expr {$s % 2 ? $inner + 0.99 : $inner}] $y
            if {$line eq "vdda" || $line eq "vss"} {
                stack $x $y 2 5 [expr {$side < 0 ? "right" : "left"}]
            } else {
                stack $x $y 4 5
            }
        }
    }
}

# Decoder row: inputs up to TRIM5..TRIM1 over the row, outputs down to their slots
set x [expr {-$decoder_half}]
set reach {}
foreach {name slot inputs pins output} $decoder {
    cell $name $x $decoder_y
    foreach net $inputs pin $pins {
        lassign $pin px py jog
        set px [expr {$x + $px}]
        set py [expr {$decoder_y + $py}]
        stack $px $py 1 2
        if {$jog ne ""} {
            set jog [expr {$x + $jog}]
            track metal2 $px $py $jog $py
            set px $jog
        }
        set k [expr {[string index $net 1] - 1}]
        stub $px $py [in_slot $k]
        stack $px [in_slot $k] 2 3
        dict lappend reach $net $px
    }
    lassign $output px py
    set px [expr {$x + $px}]
    stack $px [expr {$decoder_y + $py}] 1 2
    stub $px [expr {$decoder_y + $py}] [out_slot $slot]
    if {$slot < 2} {
        stack $px [out_slot $slot] 2 4
        track metal4 [edge_x -1 $slot] [out_slot $slot] [edge_x 1 $slot] [out_slot $slot]
    } else {
        stack $px [out_slot $slot] 2 3
        if {$slot < 10} {
            set c [expr {$slot - 2}]
            set side [expr {$c < 4 ? -1 : 1}]
            set j [expr {$c < 4 ? 3 - $c : $c - 4}]
            set a2 [expr {[tile_x $side $j] + 3.38}]
            track metal3 $px [out_slot $slot] $a2 [out_slot $slot]
            stack $a2 [out_slot $slot] 2 3
        } else {
            set o21ai_y $px
        }
    }
    if {$name eq "inv_1"} {
        # The inverter after the o21ai takes its input from slot 10
        set ax [expr {$x + 0.47}]
        stack $ax [expr {$decoder_y + 1.685}] 1 2
        stub $ax [expr {$decoder_y + 1.685}] [out_slot 10]
        stack $ax [out_slot 10] 2 3
        track metal3 $o21ai_y [out_slot 10] $ax [out_slot 10]
    }
    set x [expr {$x + $cell_width($name)}]
}

# TRIM pins come up the left edge on Metal3, TRIM0 into band 0 on Metal5
proc trim_x {i} {expr {-29.0 - 0.42 * $i}}
set bottom [expr {$latch_vss_y - 0.4}]
track metal3 [trim_x 0] $bottom [trim_x 0] [slot 0 2]
stack [trim_x 0] [slot 0 2] 3 5 left
track metal5 [trim_x 0] [slot 0 2] [expr {[tile_x -1 3] + 1.9}] [slot 0 2]
for {set i 1} {$i <= 5} {incr i} {
    set y [in_slot [expr {$i - 1}]]
    track metal3 [trim_x $i] $bottom [trim_x $i] $y
    track metal3 [trim_x $i] $y [tcl::mathfunc::max {*}[dict get $reach T$i]] $y
}

# TRIM5 is also the row line for rows above 1, from its pin line to both edges
stack [trim_x 5] [out_slot 2] 3 4
track metal4 [trim_x 5] [out_slot 2] [edge_x 1 2] [out_slot 2]

# Inputs leave the pair's gate lines for the array on each side on Metal4
foreach side {-1 1} y [list $inp_high_y $inn_high_y] edge [list [expr {[trim_x 5] - 0.6}] [expr {[edge_x 1 2] + 0.6}]] {
    stack [expr {$side * $in_x}] $y 3 4
    track metal4 [expr {$side * $in_x}] $y $edge $y
}

# Integration nodes onto their bars
foreach side {-1 1} {
    stack [expr {$side * $int_x}] [expr {$vss_y + 1.8}] 1 3
}

# Ports
pin VDDA metal1 -25.0 $vdda_y
pin VSS metal1 -25.0 $vss_y
pin INP metal4 [expr {[trim_x 5] - 0.6}] $inp_high_y
pin INN metal4 [expr {[edge_x 1 2] + 0.6}] $inn_high_y
pin CLKC metal3 0 $bottom
pin OUTP metal3 [expr {-$out_x}] $bottom
pin OUTN metal3 $out_x $bottom
for {set i 0} {$i <= 5} {incr i} {pin TRIM$i metal3 [trim_x $i] $bottom}

select top cell
gds write $gds_file
quit -noprompt
