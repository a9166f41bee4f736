# ----------------------------------------------------------------------------
# core.tcl  oscillator core floorplan and wiring, both bands
# ----------------------------------------------------------------------------
# Sourced by core_lo.tcl and core_hi.tcl with cell set. Coordinates are in um,
# x = 0 is the tank's axis (p side at negative x) and y = 0 the top edge, where
# the transformer lands.

# ============================================================================
# Schematic sizes
# ============================================================================

proc si {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set unit [string index $text end]
    if {[dict exists $scale $unit]} {
        return [expr {[string range $text 0 end-1] * [dict get $scale $unit]}]
    }
    return [expr {double($text)}]
}

# Repeated instances (C1[8] ... C1[0]) are one entry with a count.
proc read_netlist {path} {
    set file [open $path]
    set text [string map [list "\n+" " "] [read $file]]
    close $file
    set devices [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^[xX]([A-Za-z]+[0-9]+)(\[[0-9]+\])?\s+(.*)$} $line -> name index rest]} {
            continue
        }
        set entry [dict create model "" nodes {} count 1]
        foreach field $rest {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set entry $key [si $value]
            } elseif {[dict get $entry model] ne ""} {
                error "$name: field after the parameters: $field"
            } elseif {$field in {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd}} {
                dict set entry model $field
            } else {
                dict lappend entry nodes $field
            }
        }
        if {[dict exists $devices $name]} {
            set first [dict get $devices $name]
            foreach key {model nodes w l} {
                if {[dict get $first $key] ne [dict get $entry $key]} {
                    error "$name: repeated instances differ in $key"
                }
            }
            dict set entry count [expr {[dict get $first count] + 1}]
        }
        dict set devices $name $entry
    }
    return $devices
}

proc um {name key} {
    return [expr {[dict get $::devices $name $key] * 1e6}]
}

proc has {name} {
    return [dict exists $::devices $name]
}

proc fingers {name} {
    return [expr {int(round([dict get $::devices $name ng]))}]
}

proc finger_width {name} {
    return [expr {[um $name w] / [fingers $name]}]
}

# ============================================================================
# Drawing primitives
# ============================================================================
# Metal n is metaln (metal6 = TopMetal1, metal7 = TopMetal2), and the via
# from metal n to metal n+1 is vian.

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
               [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level < $high} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# TopVia1 and TopVia2 need wide landings on both metals.
proc top_stack {low high x y half} {
    for {set level $low} {$level <= $high} {incr level} {
        set grow [expr {$level >= 6 ? 0.6 : 0.0}]
        rect metal$level [expr {$x - $half - $grow}] [expr {$y - $half - $grow}] \
                         [expr {$x + $half + $grow}] [expr {$y + $half + $grow}]
    }
    stack $low $high [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {
        port make
    }
}

proc place {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$x - ($x2 - $x1) / 2.0}]] [snap [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# ============================================================================
# Transistors
# ============================================================================
# The generator centres a device on its origin. Finger pitch is l + 0.38,
# source and drain strips carry metal2 over their length, and every gate has a
# via1 pad at top and bottom.

proc fet {name generator x y width length count args} {
    place $name $generator $x $y w $width l $length nf $count {*}$args
    dict set ::fets $name [dict create x $x y $y w $width pitch [expr {$length + 0.38}] nf $count]
}

proc fet_get {name key} {
    return [dict get $::fets $name $key]
}

proc strip_x {name index} {
    return [expr {[fet_get $name x] + ($index - [fet_get $name nf] / 2.0) * [fet_get $name pitch]}]
}

proc strip_list {name parity} {
    set result {}
    for {set index 0} {$index <= [fet_get $name nf]} {incr index} {
        if {$parity eq "all" || ($index % 2 == 0) == ($parity eq "even")} {
            lappend result $index
        }
    }
    return $result
}

# Band of the diffusion: upper, lower or full, as absolute y.
proc band {name which} {
    set y [fet_get $name y]
    set edge [expr {[fet_get $name w] / 2.0 - 0.2}]
    switch $which {
        upper {return [list [expr {$y + 0.15}] [expr {$y + $edge}]]}
        lower {return [list [expr {$y - $edge}] [expr {$y - 0.15}]]}
        full  {return [list [expr {$y - $edge}] [expr {$y + $edge}]]}
    }
}

# Strap the chosen strips on metal3 across the band; returns the bar's x span.
proc strips {name parity which} {
    lassign [band $name $which] y1 y2
    set indices [strip_list $name $parity]
    foreach index $indices {
        set x [strip_x $name $index]
        rect via2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
    set x1 [expr {[strip_x $name [lindex $indices 0]] - 0.1}]
    set x2 [expr {[strip_x $name [lindex $indices end]] + 0.1}]
    rect metal3 $x1 $y1 $x2 $y2
    return [list $x1 $x2]
}

# Metal1 bar over one row of gate pads, and a metal2 comb beyond it, because
# the generator's pads lie closer than metal1 spacing and under metal2 area.
proc gate_bar {name side} {
    set x [fet_get $name x]
    set y [fet_get $name y]
    set half [expr {[fet_get $name nf] * [fet_get $name pitch] / 2.0}]
    set edge [expr {[fet_get $name w] / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {$y + $side * ($edge + 0.115)}] \
                [expr {$x + $half}] [expr {$y + $side * ($edge + 0.325)}]
    for {set index 0} {$index < [fet_get $name nf]} {incr index} {
        set gate [expr {[strip_x $name $index] + [fet_get $name pitch] / 2.0}]
        rect metal2 [expr {$gate - 0.1}] [expr {$y + $side * ($edge + 0.075)}] \
                    [expr {$gate + 0.1}] [expr {$y + $side * ($edge + 0.6)}]
    }
    rect metal2 [expr {$x - $half}] [expr {$y + $side * ($edge + 0.365)}] \
                [expr {$x + $half}] [expr {$y + $side * ($edge + 0.6)}]
}

# Substrate tie: pSD diffusion with its contact strip well inside.
proc tie {x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    rect psd $left $low $right $high
    rect psc [expr {$left + 0.23}] [expr {$low + 0.23}] [expr {$right - 0.23}] [expr {$high - 0.23}]
}

# Gate pads of one side (1 top, -1 bottom) on a metal1 bar and a metal3 bar
# that runs reach um beyond the pads; returns the metal3 bar.
proc gates {name side reach} {
    set x [fet_get $name x]
    set y [fet_get $name y]
    set half [expr {[fet_get $name nf] * [fet_get $name pitch] / 2.0}]
    set edge [expr {[fet_get $name w] / 2.0}]
    gate_bar $name $side
    for {set index 0} {$index < [fet_get $name nf]} {incr index} {
        set gate [expr {[strip_x $name $index] + [fet_get $name pitch] / 2.0}]
        rect via2 [expr {$gate - 0.1}] [expr {$y + $side * ($edge + 0.12)}] \
                  [expr {$gate + 0.1}] [expr {$y + $side * ($edge + 0.32)}]
    }
    set bar [list [expr {$x - $half}] [expr {$y + $side * ($edge + 0.075)}] \
                  [expr {$x + $half}] [expr {$y + $side * ($edge + 0.365 + $reach)}]]
    rect metal3 {*}$bar
    return $bar
}

# ============================================================================
# Passives
# ============================================================================

# A MIM array of nx by ny units; returns the bottom plate's outer box.
proc mim {name x y nx ny} {
    set side [um $name w]
    if {[um $name l] != $side} {
        error "$name: only square MIM units are drawn"
    }
    place $name cap_cmim $x $y w $side l $side nx $nx ny $ny
    set half_x [expr {($nx * $side + ($nx - 1) * 1.8) / 2.0 + 0.6}]
    set half_y [expr {($ny * $side + ($ny - 1) * 1.8) / 2.0 + 0.6}]
    return [list [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
}

# Unit centres of an array, for TopVia2 landings on the top plates.
proc mim_units {name x y nx ny} {
    set pitch [expr {[um $name w] + 1.8}]
    set units {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            lappend units [list [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch}] \
                                [expr {$y + ($j - ($ny - 1) / 2.0) * $pitch}]]
        }
    }
    return $units
}

proc mim_square {count} {
    set side [expr {int(round(sqrt($count)))}]
    if {$side * $side != $count} {
        error "MIM array of $count units is not square"
    }
    return $side
}

# Vertical rppd with bar contacts; returns the y of its top and bottom heads.
proc resistor {name x y} {
    set length [um $name l]
    place $name rppd $x $y w [um $name w] l $length bar 0 guard 0
    set half [expr {[um $name w] / 2.0 - 0.07}]
    foreach sign {-1 1} {
        rect metal2 [expr {$x - $half}] [expr {$y + $sign * ($length / 2.0 + 0.055)}] \
                    [expr {$x + $half}] [expr {$y + $sign * ($length / 2.0 + 0.6)}]
    }
    set head [expr {$length / 2.0 + 0.24}]
    return [list [expr {$y + $head}] [expr {$y - $head}]]
}

# Via stack on a resistor head, from metal low up to metal high.
proc head {name x y low high} {
    set half [expr {min([um $name w] / 2.0 - 0.07, 1.5)}]
    set pad [expr {max($half, 0.3)}]
    for {set level 3} {$level <= $high} {incr level} {
        rect metal$level [expr {$x - $pad}] [expr {$y - 0.3}] [expr {$x + $pad}] [expr {$y + 0.3}]
    }
    stack $low $high [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$y + 0.18}]
}

# ============================================================================
# Sizes
# ============================================================================

set devices [read_netlist build/cells/$cell.spice]
set fets [dict create]

foreach name {M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 C1 C2 C3 C4 C5 C6 C7 C10 R1 R2 R3 R4 R5 R6 R7} {
    if {![has $name]} {
        error "$cell: schematic has no $name"
    }
}
foreach {left right} {M1 M2 M4 M5 C1 C2 C3 C4 C5 C6 R1 R2 R3 R4 R5 R6} {
    foreach key {w l count} {
        if {[dict get $devices $left $key] != [dict get $devices $right $key]} {
            error "$cell: $left and $right differ in $key"
        }
    }
}

set pair_finger      [finger_width M1]
set pair_l      [um M1 l]
set pair_half   [expr {[fingers M1] / 2}]
set pair_pitch  [expr {$pair_l + 0.38}]
set tail_finger      [finger_width M3]
set tail_l      [um M3 l]
set tail_half   [expr {[fingers M3] / 2}]
set var_finger       [finger_width M4]
set var_l       [um M4 l]
set coupling_n  [mim_square [dict get $devices C1 count]]
set coupling    [expr {$coupling_n * [um C1 w] + ($coupling_n - 1) * 1.8 + 1.2}]
set gate_mims   [has C8]

if {[fingers M1] % 4 != 0 || [fingers M3] % 2 != 0} {
    error "$cell: the pair needs a multiple of 4 fingers and the tail an even count"
}
if {abs($pair_finger - $tail_finger) > 1e-6} {
    error "$cell: pair and tail fingers differ in width"
}

# Floorplan constants
set gap         0.8
set dummy_nf    2
set ring        0.8
set channel     12.0
set bank_x      17.0
set gate_x      28.0
set drain_half  3.0
set gate_half   2.0
set frame       2.4
set x_r1        10.5
set x_r3        8.5
set x_r5        6.5

set pair_span   [expr {$pair_half * $pair_pitch + 0.3}]
set dummy_span  [expr {$dummy_nf * $pair_pitch + 0.3}]
set tail_span   [expr {$tail_half * ($tail_l + 0.38) + 0.3}]
set x_b         [expr {$gap / 2 + $pair_span / 2}]
set x_a         [expr {$x_b + $pair_span + $gap}]
set x_dummy     [expr {$x_a + $pair_span / 2 + $gap + $dummy_span / 2}]
set ring_x      [expr {$x_dummy + $dummy_span / 2 + 0.6}]
set ring_y      [expr {$pair_finger / 2 + 0.37 + 0.6}]
set x_tail      [expr {$ring_x + $ring + 1.5 + $tail_span / 2}]
set xc1         [expr {$channel + $coupling / 2}]

# Varactor rows: one, or two halves when one row is wider than its MIM.
set var_rows 1
if {[fingers M4] * ($var_l + 0.38) + 2 > $coupling} {
    set var_rows 2
}
if {[fingers M4] % $var_rows != 0} {
    error "$cell: varactor fingers do not split into $var_rows rows"
}
set var_nf      [expr {[fingers M4] / $var_rows}]
set var_width   [expr {$var_nf * ($var_l + 0.38) + 1.94}]

# ============================================================================
# Vertical plan
# ============================================================================

set c5   [expr {[um C5 w] + 1.2}]
set c3   [expr {[um C3 w] + 1.2}]
set c7   [expr {[um C7 w] + 1.2}]
set c10  [expr {[um C10 w] + 1.2}]
set top_in [expr {-$frame}]

if {$gate_mims} {
    set c8     [expr {[um C8 w] + 1.2}]
    set y_c8   [expr {$top_in - 1.5 - $c8 / 2}]
    set g_jog  [expr {$y_c8 - $c8 / 2 - 2.0}]
} else {
    set g_jog  [expr {$top_in - 10.0}]
}
set d_jog      [expr {$top_in - 4.0}]
set y1         [expr {$g_jog - 3.0 - 2.0 - $ring_y - $ring}]
set row1_low   [expr {$y1 - $pair_finger / 2 - 3.2}]
set bank_top   [expr {$row1_low - 1.5}]
set y_c5       [expr {$bank_top - $c5 / 2}]
set y_c3       [expr {$bank_top - $c5 - 2.0 - $c3 / 2}]
set bank_low   [expr {$bank_top - $c5 - 2.0 - $c3}]
set y_c10      [expr {$bank_top - $c10 / 2}]
set c1_top     [expr {min($bank_low, $y_c10 - $c10 / 2) - 3.0}]
set y_c1       [expr {$c1_top - $coupling / 2}]
set c1_low     [expr {$c1_top - $coupling}]
set var_pitch  [expr {$var_finger + 4.6}]
set y_var      [expr {$c1_low - 3.0 - $var_finger / 2 - 1.05}]
set var_low    [expr {$y_var - ($var_rows - 1) * $var_pitch - $var_finger / 2 - 1.05}]

set trunk_low  [expr {$y_c1 + ($coupling_n - 1) / 2.0 * ([um C1 w] + 1.8) - 3.0}]
if {$bank_x - $c5 / 2 < $x_r5 + 0.4 || $bank_x - $c3 / 2 < $x_r3 + 0.4 || min([um C3 w], [um C5 w]) < 2 * $drain_half + 0.6} {
    error "$cell: bank MIMs no longer fit between the switch lines and under the drain trunk"
}
set x_c10      [expr {$bank_x + $c5 / 2 + 3.0 + $c10 / 2}]
set x_r7       [expr {$x_c10 + $c10 / 2 + 2.5 + [um R7 w] / 2 + 0.2}]
set x_frame    [expr {max($channel + $coupling, $xc1 + $var_width / 2, $x_r7 + [um R7 w] / 2 + 0.2, \
                          $x_c10 + $c7 / 2 + 2.5, \
                          $x_tail + $tail_span / 2, $gate_x + ($gate_mims ? $c8 / 2 : 0)) + 2.5}]

# ============================================================================
# Pair, dummies and tie ring
# ============================================================================

cellname rename "(UNNAMED)" $cell
random seed 1

fet M1_left sg13_lv_nmos [expr {-$x_a}] $y1 $pair_finger $pair_l $pair_half
fet M2_left sg13_lv_nmos [expr {-$x_b}] $y1 $pair_finger $pair_l $pair_half
fet M2_right sg13_lv_nmos $x_b $y1 $pair_finger $pair_l $pair_half
fet M1_right sg13_lv_nmos $x_a $y1 $pair_finger $pair_l $pair_half
fet dummy_left sg13_lv_nmos [expr {-$x_dummy}] $y1 $pair_finger $pair_l $dummy_nf
fet dummy_right sg13_lv_nmos $x_dummy $y1 $pair_finger $pair_l $dummy_nf

# Dummies are shorted to vss in metal1, so LVS drops them.
foreach {name sign} {dummy_left -1 dummy_right 1} {
    rect metal1 [expr {$sign * ($x_dummy - $dummy_span / 2)}] [expr {$y1 - $pair_finger / 2 - 0.37}] \
                [expr {$sign * ($ring_x + 0.4)}] [expr {$y1 + $pair_finger / 2 + 0.37}]
}

foreach {x1 y1r x2 y2r} [list \
        [expr {-$ring_x - $ring}] [expr {-$ring_y - $ring}] [expr {$ring_x + $ring}] [expr {-$ring_y}] \
        [expr {-$ring_x - $ring}] $ring_y [expr {$ring_x + $ring}] [expr {$ring_y + $ring}] \
        [expr {-$ring_x - $ring}] [expr {-$ring_y - $ring}] [expr {-$ring_x}] [expr {$ring_y + $ring}] \
        $ring_x [expr {-$ring_y - $ring}] [expr {$ring_x + $ring}] [expr {$ring_y + $ring}]] {
    rect psd $x1 [expr {$y1 + $y1r}] $x2 [expr {$y1 + $y2r}]
}
set inset 0.23
foreach {x1 y1r x2 y2r} [list \
        [expr {-$ring_x - $ring + $inset}] [expr {-$ring_y - $ring + $inset}] [expr {$ring_x + $ring - $inset}] [expr {-$ring_y - $inset}] \
        [expr {-$ring_x - $ring + $inset}] [expr {$ring_y + $inset}] [expr {$ring_x + $ring - $inset}] [expr {$ring_y + $ring - $inset}] \
        [expr {-$ring_x - $ring + $inset}] [expr {-$ring_y - $inset}] [expr {-$ring_x - $inset}] [expr {$ring_y + $inset}] \
        [expr {$ring_x + $inset}] [expr {-$ring_y - $inset}] [expr {$ring_x + $ring - $inset}] [expr {$ring_y + $inset}]] {
    rect psc $x1 [expr {$y1 + $y1r}] $x2 [expr {$y1 + $y2r}]
}

# ============================================================================
# Tail halves
# ============================================================================

fet M3_left sg13_lv_nmos [expr {-$x_tail}] $y1 $tail_finger $tail_l $tail_half
fet M3_right sg13_lv_nmos $x_tail $y1 $tail_finger $tail_l $tail_half

# Every gate row gets a metal1 bar, because the generator's pads sit closer
# than metal1 spacing.
foreach name {dummy_left M1_left M2_left M2_right M1_right dummy_right M3_left M3_right} {
    gate_bar $name 1
    gate_bar $name -1
}

# Tail net on the lower band, from the left tail half to the right one
strips M3_left odd lower
lassign [strips M3_right odd lower] - tail_x2
foreach name {M1_left M2_left M2_right M1_right} {
    strips $name even lower
}
lassign [band M1_left lower] lower_y1 lower_y2
lassign [band M1_left upper] upper_y1 upper_y2
rect metal3 [expr {-$x_c10 - 1.0}] $lower_y1 $tail_x2 $lower_y2
tag tail metal3 -0.2 $lower_y1 0.2 $lower_y2

# Tail's vss to the frame and to the ring
foreach {name sign} {M3_left -1 M3_right 1} {
    strips $name even upper
    rect metal3 [expr {$sign * ($ring_x + $ring)}] $upper_y1 [expr {$sign * ($x_frame + 1.0)}] $upper_y2
    rect metal1 [expr {$sign * ($ring_x + 0.4)}] $upper_y1 [expr {$sign * ($ring_x + $ring + 0.7)}] $upper_y2
    stack 1 3 [expr {$sign * ($ring_x + $ring + 0.1)}] $upper_y1 [expr {$sign * ($ring_x + $ring + 0.7)}] $upper_y2
    set far [expr {$x_tail + $tail_span / 2 + 0.8}]
    tie [expr {$sign * $far}] [expr {$y1 - $tail_finger / 2}] [expr {$sign * ($far + 0.8)}] [expr {$y1 + $tail_finger / 2}]
}

# Tail gates on an M4 line below the ring
set ntail_y [expr {$y1 - $pair_finger / 2 - 2.4}]
foreach name {M3_left M3_right} {
    lassign [gates $name -1 2.8] x1 - x2 y_low
    stack 3 4 $x1 $y_low $x2 [expr {$y_low + 0.8}]
}
rect metal4 [expr {-$x_tail - $tail_span / 2 + 0.3}] [expr {$ntail_y - 0.8}] \
            [expr {$x_tail + $tail_span / 2 - 0.3}] $ntail_y
tag ntail metal4 -1 [expr {$ntail_y - 0.8}] 1 $ntail_y 1

# ============================================================================
# Pair drains and gates
# ============================================================================
# ABBA: M1 halves outside, M2 halves inside. Drains meet on two metal4 bands
# in the upper half of the diffusion, gates on metal3 bars above (g_p) and
# below (g_n) the pair; each net rises on metal5 beside the axis.

set band_split [expr {($upper_y1 + $upper_y2) / 2}]
foreach name {M1_left M2_left M2_right M1_right} {
    strips $name odd upper
}
foreach name {M1_left M1_right} {
    lassign [strips $name odd upper] x1 x2
    stack 3 4 $x1 [expr {$band_split + 0.15}] $x2 $upper_y2
}
foreach name {M2_left M2_right} {
    lassign [strips $name odd upper] x1 x2
    stack 3 4 $x1 $upper_y1 $x2 [expr {$band_split - 0.15}]
}
set pair_edge [expr {$x_a + $pair_span / 2 - 0.15}]
set inner_edge [expr {$x_b + $pair_span / 2 - 0.15}]
rect metal4 [expr {-$pair_edge}] [expr {$band_split + 0.15}] $pair_edge $upper_y2
rect metal4 [expr {-$inner_edge}] $upper_y1 $inner_edge [expr {$band_split - 0.15}]

set riser_d {0.5 2.0}
set riser_g {2.5 3.5}
foreach name {M1_left M1_right} {
    gates $name 1 1.0
}
rect metal3 [expr {-$pair_edge}] [expr {$y1 + $pair_finger / 2 + 0.075}] $pair_edge [expr {$y1 + $pair_finger / 2 + 1.4}]
foreach name {M2_left M2_right} {
    gates $name -1 1.0
}
rect metal3 [expr {-$inner_edge}] [expr {$y1 - $pair_finger / 2 - 1.4}] $inner_edge [expr {$y1 - $pair_finger / 2 - 0.075}]

lassign $riser_d r1 r2
stack 4 5 [expr {-$r2}] [expr {$band_split + 0.15}] [expr {-$r1}] $upper_y2
stack 4 5 $r1 $upper_y1 $r2 [expr {$band_split - 0.15}]
rect metal5 [expr {-$r2}] [expr {$band_split - 0.15}] [expr {-$r1}] [expr {$d_jog - 1.5}]
rect metal5 $r1 [expr {$upper_y1 - 0.3}] $r2 [expr {$d_jog - 1.5}]

lassign $riser_g r1 r2
stack 3 5 [expr {-$r2}] [expr {$y1 + $pair_finger / 2 + 0.6}] [expr {-$r1}] [expr {$y1 + $pair_finger / 2 + 1.4}]
stack 3 5 $r1 [expr {$y1 - $pair_finger / 2 - 1.4}] $r2 [expr {$y1 - $pair_finger / 2 - 0.6}]
rect metal5 [expr {-$r2}] [expr {$y1 + $pair_finger / 2 + 0.6}] [expr {-$r1}] [expr {$g_jog - 1.5}]
rect metal5 $r1 [expr {$y1 - $pair_finger / 2 - 1.4}] $r2 [expr {$g_jog - 1.5}]

# ============================================================================
# Tank terminals
# ============================================================================
# TopMetal2 leads to the transformer's edge, 6 um for the drains and 4 um for
# the gates. The drain leads run on down as trunks over the bank and coupling
# MIMs, whose top plates they reach through TopVia2.

foreach {net sign} {p -1 n 1} {
    # Drain jog on metal5, clear of the gate risers below it
    rect metal5 [expr {$sign * 0.5}] [expr {$d_jog - 3.0}] [expr {$sign * ($bank_x + $drain_half)}] $d_jog
    top_stack 5 7 [expr {$sign * $bank_x}] [expr {$d_jog - 1.5}] 1.2
    rect metal7 [expr {$sign * ($bank_x - $drain_half)}] $trunk_low \
                [expr {$sign * ($bank_x + $drain_half)}] 0
    tag d_$net metal7 [expr {$sign * ($bank_x - $drain_half)}] -1.0 [expr {$sign * ($bank_x + $drain_half)}] 0 1

    # Gate jog on TopMetal1
    rect metal6 [expr {$sign * 2.3}] [expr {$g_jog - 3.0}] [expr {$sign * ($gate_x + $gate_half)}] $g_jog
    stack 5 6 [expr {$sign * [lindex $riser_g 0]}] [expr {$g_jog - 2.6}] [expr {$sign * [lindex $riser_g 1]}] [expr {$g_jog - 0.4}]
    rect metal7 [expr {$sign * ($gate_x - $gate_half)}] [expr {$g_jog - 3.0}] [expr {$sign * ($gate_x + $gate_half)}] 0
    stack 6 7 [expr {$sign * ($gate_x - $gate_half + 0.5)}] [expr {$g_jog - 2.5}] \
              [expr {$sign * ($gate_x + $gate_half - 0.5)}] [expr {$g_jog - 0.5}]
    tag g_$net metal7 [expr {$sign * ($gate_x - $gate_half)}] -1.0 [expr {$sign * ($gate_x + $gate_half)}] 0 1
}

if {$gate_mims} {
    foreach {name sign} {C8 -1 C9 1} {
        lassign [mim $name [expr {$sign * $gate_x}] $y_c8 1 1] x1 y_low x2 y_high
        stack 6 7 [expr {$sign * $gate_x - 1.5}] [expr {$y_c8 - 1.5}] [expr {$sign * $gate_x + 1.5}] [expr {$y_c8 + 1.5}]
        rect metal5 [expr {$sign * $gate_x - 1.0}] [expr {$y_high - 0.3}] [expr {$sign * $gate_x + 1.0}] [expr {$top_in + 0.2}]
        stack 3 5 [expr {$sign * $gate_x - 1.0}] [expr {$top_in + 0.2}] [expr {$sign * $gate_x + 1.0}] [expr {$top_in + 1.4}]
    }
}

# ============================================================================
# Bank
# ============================================================================
# Bit 1 (C5, C6, M7) above bit 0 (C3, C4, M6); the switches sit on the axis
# and their gates leave downwards on metal5 beside it.

set bank_finger [finger_width M6]
fet M7 sg13_lv_nmos 0 $y_c5 [finger_width M7] [um M7 l] [fingers M7]
fet M6 sg13_lv_nmos 0 $y_c3 $bank_finger [um M6 l] [fingers M6]

foreach {bit switch top bottom y_mim line} [list 1 M7 C5 C6 $y_c5 $x_r5 0 M6 C3 C4 $y_c3 $x_r3] {
    lassign [mim $top [expr {-$bank_x}] $y_mim 1 1] - - inner
    mim $bottom $bank_x $y_mim 1 1
    foreach sign {-1 1} {
        stack 6 7 [expr {$sign * $bank_x - $drain_half + 0.5}] [expr {$y_mim - 2.0}] \
                  [expr {$sign * $bank_x + $drain_half - 0.5}] [expr {$y_mim + 2.0}]
    }

    lassign [strips $switch even upper] x1
    lassign [band $switch upper] y_a y_b
    rect metal3 [expr {-$line - 0.4}] $y_a $x1 $y_b
    lassign [strips $switch odd lower] - x2
    lassign [band $switch lower] y_c y_d
    rect metal3 $x2 $y_c [expr {$line + 0.4}] $y_d
    stack 3 5 [expr {-$line - 0.4}] $y_a [expr {-$line + 0.4}] $y_b
    stack 3 5 [expr {$line - 0.4}] $y_c [expr {$line + 0.4}] $y_d
    rect metal5 [expr {$inner - 0.3}] $y_a [expr {-$line + 0.4}] $y_b
    rect metal5 [expr {-$inner + 0.3}] $y_c [expr {$line - 0.4}] $y_d
    set mid [expr {(-$line + 0.4 + $x1) / 2}]
    tag b${bit}_p metal3 [expr {$mid - 0.2}] $y_a [expr {$mid + 0.2}] $y_b
    set mid [expr {($line - 0.4 + $x2) / 2}]
    tag b${bit}_n metal3 [expr {$mid - 0.2}] $y_c [expr {$mid + 0.2}] $y_d
    dict set bank_lines $bit [list $y_b $y_d]

    gate_bar $switch 1
    lassign [gates $switch -1 1.2] - - - y_low
    set side [expr {[fet_get $switch nf] * [fet_get $switch pitch] / 2.0 + 0.75}]
    foreach sign {-1 1} {
        tie [expr {$sign * $side}] [expr {$y_mim - $bank_finger / 2}] [expr {$sign * ($side + 0.8)}] [expr {$y_mim + $bank_finger / 2}]
    }
    set cb_x [expr {$bit == 1 ? 0.9 : -0.9}]
    rect metal3 -1.3 $y_low 1.3 [expr {$y_low + 0.8}]
    stack 3 5 [expr {$cb_x - 0.4}] $y_low [expr {$cb_x + 0.4}] [expr {$y_low + 0.8}]
    dict set cb_top $bit [expr {$y_low + 0.8}]
}

# ============================================================================
# Tail damping and supply decoupling
# ============================================================================

lassign [mim C10 [expr {-$x_c10}] $y_c10 1 1] x1 y_low x2 y_high
set y_r7 [expr {$y_c10 + $c10 / 2 - 4.0}]
lassign [resistor R7 [expr {-$x_r7}] $y_r7] r7_top r7_bottom
head R7 [expr {-$x_r7}] $r7_top 2 5
rect metal5 [expr {-$x_r7 - 1.0}] [expr {$r7_top - 0.5}] [expr {$x1 + 0.3}] [expr {$r7_top + 0.5}]
head R7 [expr {-$x_r7}] $r7_bottom 2 3
rect metal3 [expr {-$x_frame - 1.0}] [expr {$r7_bottom - 0.4}] [expr {-$x_r7}] [expr {$r7_bottom + 0.4}]

# Tail reaches C10's top plate from the tail line through a TopMetal2 strap.
stack 3 5 [expr {-$x_c10 - 1.0}] $lower_y1 [expr {-$x_c10 + 1.0}] $lower_y2
top_stack 5 7 [expr {-$x_c10}] $y1 1.2
rect metal7 [expr {-$x_c10 - 1.8}] $y1 [expr {-$x_c10 + 1.8}] [expr {$y_c10 - 1.8}]
stack 6 7 [expr {-$x_c10 - 1.5}] [expr {$y_c10 - 1.5}] [expr {-$x_c10 + 1.5}] [expr {$y_c10 + 1.5}]

lassign [mim C7 $x_c10 $y_c10 1 1] x1 y_low x2 y_high
rect metal5 [expr {$x2 - 0.3}] [expr {$y_c10 - 1.0}] [expr {$x2 + 2.0}] [expr {$y_c10 + 1.0}]
stack 3 5 [expr {$x2 + 1.0}] [expr {$y_c10 - 1.0}] [expr {$x2 + 2.0}] [expr {$y_c10 + 1.0}]
rect metal3 [expr {$x2 + 1.0}] [expr {$y_c10 - 1.0}] [expr {$x_frame + 1.0}] [expr {$y_c10 + 1.0}]
rect metal6 [expr {$x_c10 - 1.0}] [expr {$y_c10 - 1.0}] [expr {$x_c10 + 1.0}] [expr {$y_c10 + 1.0}]
tag vdd metal6 [expr {$x_c10 - 1.0}] [expr {$y_c10 - 1.0}] [expr {$x_c10 + 1.0}] [expr {$y_c10 + 1.0}] 1

# ============================================================================
# Coupling MIMs and their bias resistors
# ============================================================================

# The array's own tabs leave units apart. A metal5 sheet joins the bottom
# plates, and a TopMetal2 comb (strips under 30 um, so no slits) the tops.
foreach {name sign} {C1 -1 C2 1} {
    set plate [mim $name [expr {$sign * $xc1}] $y_c1 $coupling_n $coupling_n]
    rect metal5 {*}$plate
    lassign $plate x1 y_low x2 y_high
    set row_y [expr {$y_c1 + ($coupling_n - 1) / 2.0 * ([um $name w] + 1.8)}]
    rect metal7 [expr {$sign * ($bank_x - $drain_half)}] [expr {$row_y - 3.0}] \
                [expr {$sign * ($xc1 + $coupling / 2 - 4.0)}] [expr {$row_y + 3.0}]
    foreach unit [mim_units $name [expr {$sign * $xc1}] $y_c1 $coupling_n $coupling_n] {
        lassign $unit x y
        rect metal7 [expr {$x - 3.0}] [expr {$y - 3.0}] [expr {$x + 3.0}] [expr {$row_y}]
        stack 6 7 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]
    }
}

set res_top [expr {$c1_top - 1.0}]
foreach {left right x} [list R1 R2 $x_r1 R3 R4 $x_r3 R5 R6 $x_r5] {
    set y [expr {$res_top - [um $left l] / 2 - 0.43}]
    foreach {name sign} [list $left -1 $right 1] {
        lassign [resistor $name [expr {$sign * $x}] $y] top bottom
        dict set heads $name [list $top $bottom]
    }
}

# Resistor tops: vgate to the coupling MIM's bottom plate, bank nodes to the
# switch lines coming down on metal4.
foreach {name sign} {R1 -1 R2 1} {
    lassign [dict get $heads $name] top
    head $name [expr {$sign * $x_r1}] $top 2 5
    rect metal5 [expr {$sign * ($x_r1 - 0.4)}] [expr {$top - 0.5}] [expr {$sign * ($channel + 0.3)}] [expr {$top + 0.5}]
}
foreach {name sign} {p -1 n 1} {
    set top [lindex [dict get $heads R1] 0]
    tag vgate_$name metal5 [expr {$sign * ($channel - 0.2)}] [expr {$top - 0.5}] [expr {$sign * ($channel - 0.6)}] [expr {$top + 0.5}]
}

foreach {bit left right x} [list 1 R5 R6 $x_r5 0 R3 R4 $x_r3] {
    lassign [dict get $bank_lines $bit] y_p y_n
    foreach {name sign y_line} [list $left -1 $y_p $right 1 $y_n] {
        lassign [dict get $heads $name] top
        head $name [expr {$sign * $x}] $top 2 4
        rect metal4 [expr {$sign * $x - 0.4}] $top [expr {$sign * $x + 0.4}] $y_line
    }
}

# Resistor bottoms: vvar on metal3, rest0 on metal3 below, rest1 on metal4
lassign [dict get $heads R1] - vvar_y
foreach {name sign} {R1 -1 R2 1} {
    head $name [expr {$sign * $x_r1}] $vvar_y 2 3
}
rect metal3 [expr {-$x_r1 - 0.4}] [expr {$vvar_y - 0.4}] [expr {$x_r1 + 0.4}] [expr {$vvar_y + 0.4}]
tag vvar metal3 -1 [expr {$vvar_y - 0.4}] 1 [expr {$vvar_y + 0.4}] 1

lassign [dict get $heads R3] - rest_y
set rest0_y [expr {$rest_y - 1.6}]
foreach {name sign} {R3 -1 R4 1} {
    rect metal2 [expr {$sign * $x_r3 - 0.18}] [expr {$rest0_y - 0.3}] [expr {$sign * $x_r3 + 0.18}] [expr {$rest_y + 0.18}]
    head $name [expr {$sign * $x_r3}] $rest0_y 2 3
}
rect metal3 [expr {-$x_r3 - 0.4}] [expr {$rest0_y - 0.4}] [expr {$x_r3 + 0.4}] [expr {$rest0_y + 0.4}]
foreach {name sign} {R5 -1 R6 1} {
    head $name [expr {$sign * $x_r5}] $rest_y 2 4
}
rect metal4 [expr {-$x_r5 - 0.4}] [expr {$rest_y - 0.4}] [expr {$x_r5 + 0.4}] [expr {$rest_y + 0.4}]

# ============================================================================
# Bank inverters
# ============================================================================
# rest0's inverter on the p side, rest1's on the n side, each with its PMOS
# towards the axis so that vbank crosses once.

set inv_y [expr {$rest0_y - 4.0}]
set frame_low [expr {min($var_low - 5.0, $inv_y - 6.0)}]
foreach {pmos nmos sign rest cb} {M8 M9 -1 0 0 M10 M11 1 1 1} {
    set x_p [expr {$sign * 3.0}]
    set x_n [expr {$sign * 5.0}]
    fet $pmos sg13_lv_pmos $x_p $inv_y [finger_width $pmos] [um $pmos l] 1 guard 1
    fet $nmos sg13_lv_nmos $x_n $inv_y [finger_width $nmos] [um $nmos l] 1

    lassign [band $nmos full] y_a y_b
    set out_p [strip_x $pmos [expr {$sign < 0 ? 0 : 1}]]
    set out_n [strip_x $nmos [expr {$sign < 0 ? 1 : 0}]]
    set src_p [strip_x $pmos [expr {$sign < 0 ? 1 : 0}]]
    set src_n [strip_x $nmos [expr {$sign < 0 ? 0 : 1}]]
    foreach x [list $out_p $out_n $src_p $src_n] {
        rect via2 [expr {$x - 0.1}] $y_a [expr {$x + 0.1}] $y_b
    }
    rect metal3 [expr {$out_p - $sign * 0.1}] $y_a [expr {$out_n + $sign * 0.1}] $y_b
    set x_out [expr {$sign * 4.0}]
    if {$rest == 0} {
        rect metal3 [expr {$x_out - 0.4}] $y_a [expr {$x_out + 0.4}] [expr {$rest0_y + 0.4}]
    } else {
        stack 3 4 [expr {$x_out - 0.4}] $y_a [expr {$x_out + 0.4}] $y_b
        rect metal4 [expr {$x_out - 0.4}] $y_a [expr {$x_out + 0.4}] [expr {$rest_y + 0.4}]
    }
    tag rest$rest metal3 [expr {$x_out - 0.4}] $y_a [expr {$x_out + 0.4}] $y_b

    # vss of the NMOS down to the frame
    rect metal3 [expr {$src_n + $sign * 0.1}] $y_a [expr {$sign * 6.4}] $y_b
    rect metal3 [expr {$sign * 5.6}] [expr {$frame_low - 0.5}] [expr {$sign * 6.4}] $y_b

    # vbank on the PMOS source and well ring
    set ring_edge [expr {$sign * (3.0 - 0.255 - 0.49)}]
    rect metal1 $ring_edge $y_a [expr {$sign * 1.6}] $y_b
    stack 1 3 [expr {$sign * 2.1}] $y_a [expr {$sign * 1.6}] $y_b
    rect metal3 [expr {$src_p}] $y_a [expr {$sign * 1.6}] $y_b

    # Gates from the bank line
    lassign [gates $pmos -1 0.9] - - - y_low
    gates $nmos -1 0.9
    gate_bar $pmos 1
    gate_bar $nmos 1
    tie [expr {$sign * 6.7}] [expr {$inv_y - 0.5}] [expr {$sign * 7.5}] [expr {$inv_y + 0.5}]
    set cb_x [expr {$sign * 0.9}]
    rect metal3 [expr {$cb_x}] $y_low [expr {$x_n}] [expr {$y_low + 1.1}]
    stack 3 5 [expr {$cb_x - 0.4}] $y_low [expr {$cb_x + 0.4}] [expr {$y_low + 0.8}]
    rect metal5 [expr {$cb_x - 0.4}] $y_low [expr {$cb_x + 0.4}] [dict get $cb_top $cb]
    tag cb$cb metal5 [expr {$cb_x - 0.4}] $y_low [expr {$cb_x + 0.4}] [expr {$y_low + 0.8}] 1
}
rect metal3 -1.6 $y_a 1.6 $y_b
tag vbank metal3 -0.5 $y_a 0.5 $y_b 1

# ============================================================================
# Varactors
# ============================================================================
# Each row's wells (vtune) drop on metal4 to a metal2 line along the bottom;
# the gate of every row rises on metal5 to its coupling MIM's bottom plate.

set vtune_y [expr {$frame_low + 1.5}]
foreach {name sign} {M4 -1 M5 1} {
    set x [expr {$sign * $xc1}]
    set x_well [expr {$x - $sign * $var_nf * ($var_l + 0.38) / 4}]
    for {set row 0} {$row < $var_rows} {incr row} {
        set part ${name}_$row
        set y [expr {$y_var - $row * $var_pitch}]
        fet $part sg13_lv_pmos $x $y $var_finger $var_l $var_nf guard 1
        lassign [strips $part all full] x1 x2
        lassign [band $part full] y_a y_b
        rect metal3 [expr {$sign > 0 ? $x1 : -$x_frame - 1.0}] $y_a [expr {$sign > 0 ? $x_frame + 1.0 : $x2}] $y_b

        gates $part 1 1.2
        gate_bar $part -1
        stack 3 5 [expr {$x - 0.5}] [expr {$y + $var_finger / 2 + 0.8}] [expr {$x + 0.5}] [expr {$y + $var_finger / 2 + 1.565}]

        set ring_low [expr {$y - $var_finger / 2 - 0.55}]
        rect metal1 [expr {$x_well - 0.5}] [expr {$ring_low - 1.3}] [expr {$x_well + 0.5}] $ring_low
        stack 1 4 [expr {$x_well - 0.5}] [expr {$ring_low - 1.3}] [expr {$x_well + 0.5}] [expr {$ring_low - 0.5}]
    }
    rect metal5 [expr {$x - 0.5}] [expr {$y + $var_finger / 2 + 0.8}] [expr {$x + 0.5}] [expr {$c1_low + 0.3}]
    rect metal4 [expr {$x_well - 0.5}] [expr {$vtune_y}] [expr {$x_well + 0.5}] [expr {$y_var - $var_finger / 2 - 1.0}]
    stack 2 4 [expr {$x_well - 0.5}] $vtune_y [expr {$x_well + 0.5}] [expr {$vtune_y + 1.0}]
}
set x_well [expr {$xc1 - $var_nf * ($var_l + 0.38) / 4}]
rect metal2 [expr {-$x_well - 0.5}] $vtune_y [expr {$x_well + 0.5}] [expr {$vtune_y + 1.0}]
tag vtune metal2 -1 $vtune_y 1 [expr {$vtune_y + 1.0}] 1

# ============================================================================
# Substrate frame (vss)
# ============================================================================

set x_out [expr {$x_frame + $frame}]
set y_out [expr {$frame_low - $frame}]
foreach {x1 y1f x2 y2f} [list \
        -$x_out $y_out $x_out $frame_low \
        -$x_out $top_in $x_out 0 \
        -$x_out $frame_low -$x_frame $top_in \
        $x_frame $frame_low $x_out $top_in] {
    rect metal1 $x1 $y1f $x2 $y2f
    rect metal2 $x1 $y1f $x2 $y2f
    rect metal3 $x1 $y1f $x2 $y2f
}
set third [expr {$frame / 3}]
foreach {layer inner outer} [list psd 0 $third psc 0.23 [expr {$third - 0.23}] \
        via1 $third [expr {2 * $third}] via2 [expr {2 * $third}] $frame] {
    set a [expr {$x_out - $inner}]
    set b [expr {$x_out - $outer}]
    set c [expr {$y_out + $inner}]
    set d [expr {$y_out + $outer}]
    set e [expr {0 - $inner}]
    set f [expr {0 - $outer}]
    rect $layer -$a $c $a $d
    rect $layer -$a $f $a $e
    rect $layer -$a $d -$b $f
    rect $layer $b $d $a $f
}
tag vss metal3 [expr {-$x_out}] $y_out [expr {-$x_frame}] $frame_low 1

# ============================================================================
# Output
# ============================================================================

select top cell
puts "$cell: [box values] um"
