# Comparator layout

# Device sizes from the schematics, um (width per finger)
set tail_w 3.0
set tail_nf 10
# Input pair in four two-finger units a side, 8 x 2.5 um = 20 um
set input_w 2.5
set input_units 4
# Contacts on the middle half of each input strip only, which halves the
# drain's Metal1 beside the source strips for a little series resistance in the
# silicided diffusion at the finger ends
set input_coverage 50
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
set unit_l 0.17
set base_w 1.3

# Placement, um
set pitch 0.51
set unit_pitch 1.62
# INTP and INTN cross each pair row a fifth of the finger width either side of
# its centre, on the drain contacts
set int_offset [expr {$input_w / 5.0}]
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
proc fet {name type w nf cx cy flip pads {corner {}} {l 0.13} {coverage 100}} {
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
        diffcov $coverage viasrc 0 viadrn 0 viagate 0 {*}$contacts
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$flip} {sideways}
    if {$corner ne ""} {
        # Put the cell's origin on cx cy, its outline's corner being known for
        # pads on top and mirrored for pads below
        set corner_y [lindex $corner 1]
        if {$pads eq "bottom"} {set corner_y [expr {-$corner_y - ($y2 - $y1)}]}
        move to [expr {$cx + [lindex $corner 0]}] [expr {$cy + $corner_y}]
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
set lower_pair_y [expr {$inn_low_y + 0.77 + $input_w / 2.0}]
set upper_pair_y [expr {$lower_pair_y + $input_w + 0.6}]
set inp_high_y [expr {$upper_pair_y + $input_w / 2.0 + 0.77}]
set inn_high_y [expr {$inp_high_y + 0.55}]
set clk_tail_y [expr {$inn_high_y + 0.56}]
set tail_y [expr {$clk_tail_y + 0.3 + $tail_w / 2.0}]
set vss_y [expr {$tail_y + 0.7 + $tail_w / 2.0}]

# Top of the integration node risers, at the foot of the trim bank
set int_top_y [expr {$vss_y + 1.2}]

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

# Input pair: two-finger units ABBA over BAAB with a dummy at each end, A = M1
# on INP, B = M2 on INN
# Each unit shares one drain strip between its two gates, and INTP crosses each
# row above its centre and INTN below it. The sources reach into the gap between
# the rows, where one Metal1 bar takes them to TAIL, so no TAIL metal runs beside
# the INT lines.
set upper_row {dummy}
set lower_row {dummy}
for {set i 0} {$i < $input_units} {incr i} {
    set a_first [expr {($i % 4) == 0 || ($i % 4) == 3}]
    lappend upper_row [expr {$a_first ? "a" : "b"}]
    lappend lower_row [expr {$a_first ? "b" : "a"}]
}
lappend upper_row dummy
lappend lower_row dummy
set unit_width [expr {2 * $pitch + 0.3}]
set dummy_width [expr {$pitch + 0.3}]
set units_end [expr {$unit_pitch * ($input_units - 1) / 2.0}]
set dummy_x [expr {$units_end + $unit_pitch - ($unit_width - $dummy_width) / 2.0}]
set gap_y [expr {($lower_pair_y + $upper_pair_y) / 2.0}]
foreach {row y pads} [list $upper_row $upper_pair_y top $lower_row $lower_pair_y bottom] {
    set pad_y [pad $y $input_w $pads]
    set drains {a {} b {}}
    set i 0
    foreach kind $row {
        if {$kind eq "dummy"} {
            set x [expr {$i == 0 ? -$dummy_x : $dummy_x}]
        } else {
            set x [expr {($i - ($input_units + 1) / 2.0) * $unit_pitch}]
        }
        set flip [expr {$x > 0}]
        if {$kind eq "dummy"} {
            # Tie gate, source and drain of the dummy to VSS
            fet xpair_${pads}_$i sg13_lv_nmos $input_w 1 $x $y $flip $pads
            set drain [strip $x 1 0 $flip]
            set source [strip $x 1 1 $flip]
            set strip_end [expr {$pads eq "top" ? $y + $input_w / 2.0 - 0.2 : $y - $input_w / 2.0 + 0.2}]
            rect metal1 [expr {min($drain, $source) - 0.13}] $strip_end [expr {max($drain, $source) + 0.13}] [expr {$pad_y + ($pads eq "top" ? 0.08 : -0.08)}]
            set outer [expr {$x > 0 ? max($drain, $source) : min($drain, $source)}]
            rect metal1 [expr {$outer - 0.13}] $y [expr {$outer + 0.13}] [expr {$vss_y - 0.3}]
        } else {
            # Drain to INTP/INTN, sources to the TAIL bar, gates to INP/INN
            fet xpair_${pads}_$i sg13_lv_nmos $input_w 2 $x $y $flip $pads {} 0.13 $input_coverage
            via1 $x [expr {$kind eq "a" ? $y + $int_offset : $y - $int_offset}]
            dict lappend drains $kind $x
            foreach k {0 2} {
                set source [strip $x 2 $k $flip]
                rect metal1 [expr {$source - 0.13}] $y [expr {$source + 0.13}] $gap_y
            }
            if {$pads eq "top"} {
                set gate_y [expr {$kind eq "a" ? $inp_high_y : $inn_high_y}]
            } else {
                set gate_y [expr {$kind eq "a" ? $inp_low_y : $inn_low_y}]
            }
            rect metal1 [expr {$x - $pitch / 2.0 - 0.13}] [expr {$pad_y - 0.08}] [expr {$x + $pitch / 2.0 + 0.13}] [expr {$pad_y + 0.08}]
            rect metal1 [expr {$x - 0.13}] $pad_y [expr {$x + 0.13}] $gate_y
            via1 $x $gate_y
        }
        incr i
    }

    # INT lines from their drains out to the risers
    set intp_y [expr {$y + $int_offset}]
    set intn_y [expr {$y - $int_offset}]
    hline metal2 $intp_y [expr {-$int_x}] [tcl::mathfunc::max {*}[dict get $drains a]]
    hline metal2 $intn_y [tcl::mathfunc::min {*}[dict get $drains b]] $int_x
    via2 [expr {-$int_x}] $intp_y
    via2 $int_x $intn_y
}

# Gate lines of the pair, INP from the left, INN from the right
foreach y [list $inp_high_y $inp_low_y] {
    hline metal2 $y [expr {-$in_x}] $units_end
    via2 [expr {-$in_x}] $y
}
foreach y [list $inn_high_y $inn_low_y] {
    hline metal2 $y [expr {-$units_end}] $in_x
    via2 $in_x $y
}
vline metal3 [expr {-$in_x}] $inp_low_y $inp_high_y
vline metal3 $in_x $inn_low_y $inn_high_y

# TAIL bar between the rows and up the sides to the tail
# The bar stops short of the lower dummies' VSS strips, which cross the gap.
rect metal1 [expr {-$tail_x - 0.105}] [expr {$gap_y - 0.15}] [expr {$tail_x + 0.105}] [expr {$gap_y + 0.15}]
foreach side {-1 1} {
    set x [expr {$side * $tail_x}]
    stack $x $gap_y 1 3 [expr {$side < 0 ? "right" : "left"}]
    vline metal3 $x $gap_y $tail_y
    via2 $x $tail_y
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
    vline metal3 $int $pint_row $int_top_y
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

# Trim bank above the VSS rail: a column of units on each side, INTP left of
# the axis and INTN mirrored right of it, with a substrate tie column on the
# axis between the two. The units are stacked at the height of their own poly,
# so that their gates join into two poly lines that carry INT with no metal
# beside them. Line k is row k, and line 0 a single finger on the outer line.
# The strips of a row join on a Metal2 bar, which crosses the two gates and
# leaves outwards to the line's own Metal3 track.
set rows 32
set row_pitch 0.51
set finger_pitch [expr {$unit_l + 0.44}]
set bank_y [expr {$int_top_y + 0.55}]
set base_y [expr {$bank_y + ($rows - 1) * $row_pitch + 1.01}]
set bank_top [expr {$base_y + 1.2}]
set track_x0 8.6
set track_pitch 0.42
set bottom [expr {$latch_vss_y - 0.4}]

# Substrate ties on the axis
rect psd -0.45 [expr {$vss_y + 0.25}] 0.45 $bank_top
rect psc -0.3 [expr {$vss_y + 0.4}] 0.3 [expr {$bank_top - 0.15}]
rect metal1 -0.4 [expr {$vss_y + 0.3}] 0.4 $bank_top

foreach side {-1 1} {
    set s [expr {$side < 0 ? "P" : "N"}]
    set inner [expr {$side * $int_x}]
    set outer [expr {$inner + $side * $finger_pitch}]
    set centre [expr {($inner + $outer) / 2.0}]
    set half [expr {$finger_pitch / 2.0}]
    set gate [expr {$unit_l / 2.0}]

    # Poly lines down to a bridge at the foot, the inner one past line 0
    # The inner line runs 17 um up to the base load, about 0.7 kOhm of poly,
    # which delays its far end by a few ps against the integration.
    set foot [expr {$bank_y - $row_pitch / 2.0}]
    rect poly [expr {$outer - $gate}] $int_top_y [expr {$outer + $gate}] $foot
    rect poly [expr {$inner - $gate}] $int_top_y [expr {$inner + $gate}] [expr {$foot + $row_pitch}]
    rect poly [expr {$inner - $side * 0.15}] [expr {$int_top_y - $gate}] [expr {$outer + $side * $gate}] [expr {$int_top_y + $gate}]

    # Contact at the foot of the inner line, over the riser
    # This pad and the strip pads are 0.28 um by 0.33 um, the Metal1 minimum
    # area that fits the row pitch.
    rect poly [expr {$inner - 0.15}] [expr {$int_top_y - 0.15}] [expr {$inner + 0.15}] [expr {$int_top_y + 0.15}]
    rect pc [expr {$inner - 0.08}] [expr {$int_top_y - 0.08}] [expr {$inner + 0.08}] [expr {$int_top_y + 0.08}]
    rect metal1 [expr {$inner - 0.14}] [expr {$int_top_y - 0.165}] [expr {$inner + 0.14}] [expr {$int_top_y + 0.165}]

    # Unit rows, each line out to its track and down to its pin
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$bank_y + $k * $row_pitch}]
        if {$k == 0} {
            fet xunit_${s}0 sg13_lv_nmos $unit_w 1 $outer $y 0 none {} $unit_l
            set strips [list $centre [expr {$outer + $side * $half}]]
        } else {
            fet xunit_$s$k sg13_lv_nmos $unit_w 2 $centre $y 0 none {} $unit_l
            set strips [list [expr {$inner - $side * $half}] $centre [expr {$outer + $side * $half}]]
        }
        foreach x $strips {
            rect metal1 [expr {$x - 0.14}] [expr {$y - 0.165}] [expr {$x + 0.14}] [expr {$y + 0.165}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        set track [expr {$side * ($track_x0 + $k * $track_pitch)}]
        track metal2 [expr {[lindex $strips 0] - $side * 0.05}] $y $track $y
        rect via2 [expr {$track - 0.1}] [expr {$y - 0.1}] [expr {$track + 0.1}] [expr {$y + 0.1}]
        rect metal2 [expr {$track - 0.1}] [expr {$y - 0.15}] [expr {$track + 0.1}] [expr {$y + 0.15}]
        rect metal3 [expr {$track - 0.1}] [expr {$y - 0.15}] [expr {$track + 0.1}] [expr {$y + 0.15}]
        track metal3 $track $bottom $track $y
        pin TRIM$s$k metal3 $track $bottom
    }

    # Base load on the inner line, source and drain across to the tie column
    fet xbase_$s sg13_lv_nmos $base_w 1 $inner $base_y 0 none
    foreach x [list [expr {$inner - $side * 0.255}] [expr {$inner + $side * 0.255}]] {
        rect via1 [expr {$x - 0.1}] [expr {$base_y - 0.1}] [expr {$x + 0.1}] [expr {$base_y + 0.1}]
    }
    track metal2 [expr {$inner + $side * 0.305}] $base_y 0 $base_y
}
via1 0 $base_y 0.4 0.15

# Inputs leave the pair's gate lines for the array on each side on Metal4
set edge [expr {$track_x0 + 32 * $track_pitch + 0.6}]
foreach side {-1 1} y [list $inp_high_y $inn_high_y] {
    stack [expr {$side * $in_x}] $y 3 4
    track metal4 [expr {$side * $in_x}] $y [expr {$side * $edge}] $y
}

# Integration nodes onto their bank columns
foreach side {-1 1} {
    stack [expr {$side * $int_x}] $int_top_y 1 3 down
}

# Ports
pin VDDA metal1 -6.8 $vdda_y
pin VSS metal1 -6.8 $vss_y
pin INP metal4 [expr {-$edge}] $inp_high_y
pin INN metal4 $edge $inn_high_y
pin CLKC metal3 0 $bottom
pin OUTP metal3 [expr {-$out_x}] $bottom
pin OUTN metal3 $out_x $bottom

select top cell
gds write $gds_file
quit -noprompt
