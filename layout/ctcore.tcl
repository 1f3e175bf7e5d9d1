# ------------------------------------------------------------------------------
# ctcore.tcl  Magic layout of the charge-transfer core
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Sizes follow build/xschem/ctcore.spice. The nf=2 devices there are drawn as
# two single-finger devices side by side, which the match merges back. Lengths
# and widths are in um.
set cf_size   3.6
set cr_size   6.92
set cls_size  22.21

set ln        0.15
set lp        0.35
set rng_w     1
set sw_w      7
set azo_w     7
set azi_w     4
set azc_w     2
set drv_wp    10
set drv_wn    2

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set out_dir      build/layout
set track_pitch  0.68
set track_half   0.17
set pair_half    1.3
set col_pitch    2.6
set part_gap     3.3

# Bank pitches keep a unit's capm 1.34 um from any other unit's metal3
set cf_pitch_x   [expr {$cf_size + 3.0}]
set cf_pitch_y   [expr {$cf_size + 2.4}]
set cr_pitch_x   [expr {$cr_size + 3.0}]
set cls_pitch_x  [expr {$cls_size + 3.0}]
set cls_pitch_y  [expr {$cls_size + 1.6}]

# Gate tracks below the nfets and above the pfets, counted upward
set ngate_tracks {azi_buf azi_bar az_buf re_buf ree_buf ls_buf rng_buf rng_bar x_bar x_buf}
set pgate_tracks {azi_bar azi_buf az_bar re_bar ree_bar ls_bar rng_bar rng_buf x_bar x_buf}

# Channel tracks between the rows, counted up from the nfets. The sense nodes
# take the lowest track, so that the inner auto-zero leg reaches them without
# crossing another net, and only quiet nets lie near them.
array set chan_track {
    S2 0   VDD 0  S1 0
    azi_midp 1 azi_midn 1
    VCM 2
    cfp1 3 cfp2 3 cfp3 3 cfn1 3 cfn2 3 cfn3 3
    VOUTN 4  VOUTP 5
    OP 6   PM 6  ON 6
    clsp 7 cr_drive 7 clsn 7
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

snap internal
file mkdir $out_dir/cells

proc iu {v} {
    return [expr {int(round($v * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [iu [expr {min($x0, $x1)}]] [iu [expr {min($y0, $y1)}]] \
               [iu [expr {max($x0, $x1)}]] [iu [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vias with their landing pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square metal3 $x $y 0.17
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}

proc via4 {x y {pad 0.8}} {
    square metal4 $x $y $pad
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

proc vwire {layer x y0 y1 half} {
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc hwire {layer y x0 x1 half} {
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Each generated cell is written out and read back for its contact columns,
# gate contacts, tap ring and plates, so that sizes can change freely. Loading
# the cell to save it would keep it out of the top cell.
proc read_cell {cell} {
    global out_dir
    cellname filepath $cell [file normalize $out_dir/cells]
    writeall force $cell
    set handle [open $out_dir/cells/$cell.mag]
    set text [read $handle]
    close $handle

    set shapes [dict create]
    set layer ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                                             [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    return $shapes
}

proc bounds {rects} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc shift {r x y} {
    lassign $r a b c d
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
}

proc place {inst cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $inst
}

# A single-finger transistor in its own guard ring. The gate contact faces
# away from the channel between the rows, and the ring side facing the
# channel carries metal1 for the rail.
proc mos_cell {model w l} {
    if {[string match *nfet* $model]} {
        set options {topc 0 botc 1 viagt 100 viagb 0 viagl 0 viagr 0}
    } else {
        set options {topc 1 botc 0 viagt 0 viagb 100 viagl 0 viagr 0}
    }
    return [magic::gencell_makecell sky130::$model w $w l $l nf 1 {*}$options]
}

proc mos_shape {cell} {
    set shapes [read_cell $cell]
    set diffc [expr {[dict exists $shapes ndiffc] ? "ndiffc" : "pdiffc"}]
    set tap   [expr {[dict exists $shapes psubdiff] ? "psubdiff" : "nsubdiff"}]
    set stripes [lsort -real -index 0 [dict get $shapes $diffc]]
    return [dict create \
        stripes $stripes \
        gate [bounds [dict get $shapes polycont]] \
        ring [bounds [dict get $shapes $tap]] \
        well [bounds [concat {*}[lmap k {nwell pwell} {expr {[dict exists $shapes $k] ? [dict get $shapes $k] : {}}}]]]]
}

# Magic counts the metal4 over a capm contact as wiring to the bottom plate,
# though the capm shields it: 1.44 fF on a lone 3.6 um unit. The C_R units
# therefore take one minimum contact in their middle.
proc cap_cell {size {small 0}} {
    set options {}
    if {$small} {
        set options [list cap_surround [expr {($size - 0.32) / 2.0}]]
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size {*}$options]
}

proc cap_shape {cell} {
    set shapes [read_cell $cell]
    return [dict create \
        capm [bounds [dict get $shapes mimcap]] \
        plate [bounds [dict get $shapes metal3]] \
        top [bounds [dict get $shapes mimcapcontact]] \
        strip [bounds [dict get $shapes via3]] \
        m4 [bounds [dict get $shapes metal4]]]
}

# The Cf units are painted here, so that the top-plate contact can sit at the
# capm's top edge. Magic counts any metal4 over the bottom plate as coupling
# to it, capm or not, and a contact in the middle would leave 1.8 um of
# sense-node metal4 over the plate. The plate keeps the minimum margin on top,
# and a wider one below for the taps.
set cf_half   [expr {$cf_size / 2.0}]
set cf_top_y  [expr {$cf_half - 0.24}]
set cf_tap_y  [expr {-$cf_half - 0.26}]
set cf_plate  [list [expr {-$cf_half - 0.2}] [expr {$cf_tap_y - 0.2}] \
                    [expr {$cf_half + 0.2}]  [expr {$cf_half + 0.14}]]

proc cf_unit {x y} {
    global cf_half cf_top_y cf_plate
    lassign $cf_plate x0 y0 x1 y1
    rect metal3 [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
    square mimcap $x $y $cf_half
    square mimcc  $x [expr {$y + $cf_top_y}] 0.16
    square metal4 $x [expr {$y + $cf_top_y}] 0.17
}

# ------------------------------------------------------------------------------
# Track bookkeeping
# ------------------------------------------------------------------------------

# Each track is painted at the end, from its leftmost to its rightmost
# connection
array set track_x {}
array set track_y {}

proc on_track {region index net x} {
    global track_x
    lappend track_x($region,$index,$net) $x
}

proc track_at {region index} {
    global track_y
    return [expr {$track_y($region) + $index * $::track_pitch}]
}

proc paint_tracks {} {
    global track_x
    array set spans {}
    foreach key [lsort [array names track_x]] {
        lassign [split $key ,] region index net
        set xs $track_x($key)
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        foreach {other ox0 ox1} [expr {[info exists spans($region,$index)] ? $spans($region,$index) : {}}] {
            if {$x0 < $ox1 + 0.3 && $ox0 < $x1 + 0.3} {
                error "tracks $net and $other overlap on $region $index"
            }
        }
        lappend spans($region,$index) $net $x0 $x1
        hwire metal3 [track_at $region $index] $x0 $x1 $::track_half
    }
}

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

# A column holds an optional pfet above the channel and an optional nfet below
# it, each {model w l left_net right_net gate_net}. Stripe nets that match the
# device's rail go to the rail, the others to their channel track.
set columns {}

proc column {name x pdev ndev} {
    global columns
    lappend columns [list $name $x $pdev $ndev]
}

proc column_x {name} {
    foreach col $::columns {
        if {[lindex $col 0] eq $name} {
            return [lindex $col 1]
        }
    }
    error "no column $name"
}

proc hook_stripe {kind stripe net rail} {
    global chan_track y_rail_n y_rail_p
    lassign $stripe sx0 sy0 sx1 sy1
    set x [expr {($sx0 + $sx1) / 2.0}]
    if {$kind eq "n"} {
        set y_via [expr {$sy1 - 0.13}]
    } else {
        set y_via [expr {$sy0 + 0.13}]
    }
    via1 $x $y_via
    if {$net eq $rail} {
        set y_end [expr {$kind eq "n" ? $y_rail_n : $y_rail_p}]
        vwire metal2 $x $y_via $y_end 0.115
        via1 $x $y_end
        return
    }
    set y_end [track_at chan $chan_track($net)]
    vwire metal2 $x $y_via $y_end 0.115
    via2 $x $y_end
    on_track chan $chan_track($net) $net $x
}

proc hook_gate {kind gate net} {
    global ngate_tracks pgate_tracks
    lassign $gate gx0 gy0 gx1 gy1
    set x [expr {($gx0 + $gx1) / 2.0}]
    if {$kind eq "n"} {
        set index [lsearch -exact $ngate_tracks $net]
        set region ngate
        set y_pad $gy1
    } else {
        set index [lsearch -exact $pgate_tracks $net]
        set region pgate
        set y_pad $gy0
    }
    if {$index < 0} {
        error "no $region track for $net"
    }
    set y [track_at $region $index]
    vwire metal1 $x $y_pad $y 0.1
    via1 $x $y
    via2 $x $y
    on_track $region $index $net $x
}

# Vertical metal2 between two tracks, through a gap between columns
proc connector {x from_region from_net to_region to_net} {
    global ngate_tracks pgate_tracks chan_track
    set ends {}
    foreach region [list $from_region $to_region] net [list $from_net $to_net] {
        switch $region {
            ngate { set index [lsearch -exact $ngate_tracks $net] }
            pgate { set index [lsearch -exact $pgate_tracks $net] }
            chan  { set index $chan_track($net) }
        }
        set y [track_at $region $index]
        via2 $x $y
        on_track $region $index $net $x
        lappend ends $y
    }
    vwire metal2 $x {*}$ends 0.115
}

# ------------------------------------------------------------------------------
# Cells and their shapes
# ------------------------------------------------------------------------------

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nsvt sky130_fd_pr__nfet_01v8

foreach size [list $cr_size $cls_size] name {cr cls} small {1 0} {
    set cell($name) [cap_cell $size $small]
    set cap($name) [cap_shape $cell($name)]
}

# Bottom-plate taps sit in the plate's lower margin, the switched unit's in
# the middle and a dummy's beside it. A dummy joins its plates further out,
# clear of the via4 that the unit below it takes.
set tap_active 0.0
set tap_dummy  0.5
set tie_dummy  1.2

# ------------------------------------------------------------------------------
# Columns of the switch rows
# ------------------------------------------------------------------------------

# Cf bank, left to right: P N N P P N N P, common-centroid for both sides.
# The fixed units sit in the middle, with the two excitation drives below them.
set bank {
    {P cfp1  VOUTP} {N cfn1  VOUTN} {N VOUTN VOUTN} {P VOUTP VOUTP}
    {P cfp2  VOUTP} {N cfn2  VOUTN} {N cfn3  VOUTN} {P cfp3  VOUTP}
}

proc ux {a} { return [expr {$a * $::cf_pitch_x}] }
proc pc {c} { return [expr {[ux [expr {$c + 1}]] + $::tap_active}] }
proc gap {c} { return [expr {[pc $c] + $::cf_pitch_x / 2.0}] }

# Range switches below each switched unit, the drives below the fixed ones
foreach unit $bank c {0 1 2 3 4 5 6 7} {
    lassign $unit side net out
    set x [pc $c]
    if {$net eq "VOUTN"} {
        column pm_a [expr {$x - $pair_half}] \
            [list $plvt $drv_wp $lp VEXC PM x_bar] [list $nsvt $drv_wn $ln PM VSS x_bar]
        column pm_b [expr {$x + $pair_half}] [list $plvt $drv_wp $lp PM VEXC x_bar] {}
    } elseif {$net eq "VOUTP"} {
        column cr_a [expr {$x - $pair_half}] \
            [list $plvt $drv_wp $lp VEXC cr_drive x_buf] [list $nsvt $drv_wn $ln cr_drive VSS x_buf]
        column cr_b [expr {$x + $pair_half}] [list $plvt $drv_wp $lp cr_drive VEXC x_buf] {}
    } else {
        column ${net}_vcm [expr {$x - $pair_half}] \
            [list $plvt $rng_w $lp VCM $net rng_buf] [list $nlvt $rng_w $ln VCM $net rng_bar]
        column ${net}_out [expr {$x + $pair_half}] \
            [list $plvt $rng_w $lp $net $out rng_bar] [list $nlvt $rng_w $ln $net $out rng_buf]
    }
}

# Output, level-shift and auto-zero switches of the P side, listed outward
# from the bank as name, pfet and nfet, each {left right gate width}. The
# outer auto-zero leg is the schematic's nf=2 pair, drawn as two columns.
set side_p [list \
    az   [list VCM      VOUTP    az_bar  $sw_w]  [list VCM      VOUTP    az_buf  $sw_w]  \
    ree  [list clsp     VCM      ree_bar $sw_w]  [list clsp     VCM      ree_buf $sw_w]  \
    ls   [list OP       clsp     ls_bar  $sw_w]  [list OP       clsp     ls_buf  $sw_w]  \
    re   [list OP       VOUTP    re_bar  $sw_w]  [list OP       VOUTP    re_buf  $sw_w]  \
    azo2 [list azi_midp OP       azi_bar $azo_w] [list azi_midp OP       azi_buf $azo_w] \
    azo1 [list azi_midp OP       azi_bar $azo_w] [list azi_midp OP       azi_buf $azo_w] \
    azc  [list VCM      azi_midp azi_buf $azc_w] [list VCM      azi_midp azi_bar $azc_w] \
    azi  {}                                      [list S2       azi_midp azi_buf $azi_w] \
]

# The N side mirrors the P side's nets left to right
proc mirror {dev} {
    if {$dev eq ""} {
        return {}
    }
    lassign $dev left right gate w
    set map {VOUTP VOUTN clsp clsn OP ON azi_midp azi_midn S2 S1}
    return [list [string map $map $right] [string map $map $left] $gate $w]
}

proc side_column {name x pdev ndev} {
    global plvt nlvt lp ln
    set p {}
    set n {}
    if {$pdev ne ""} {
        lassign $pdev left right gate w
        set p [list $plvt $w $lp $left $right $gate]
    }
    if {$ndev ne ""} {
        lassign $ndev left right gate w
        set n [list $nlvt $w $ln $left $right $gate]
    }
    column $name $x $p $n
}

set index 0
foreach {name pdev ndev} $side_p {
    set offset [expr {$pair_half + $part_gap + $index * $col_pitch}]
    side_column ${name}_p [expr {[pc 0] - $offset}] $pdev $ndev
    side_column ${name}_n [expr {[pc 7] + $offset}] [mirror $pdev] [mirror $ndev]
    incr index
}
set x_left  [expr {[pc 0] - $pair_half - $part_gap - ($index - 1) * $col_pitch}]
set x_right [expr {[pc 7] + $pair_half + $part_gap + ($index - 1) * $col_pitch}]

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------

# Generate every transistor first, since the rows take the tallest ring
foreach col $columns {
    lassign $col name x pdev ndev
    foreach dev [list $pdev $ndev] {
        if {$dev eq ""} continue
        lassign $dev model w l
        set key $model,$w,$l
        if {![info exists mos($key)]} {
            set mos($key) [mos_cell $model $w $l]
            set shape($key) [mos_shape $mos($key)]
        }
    }
}

set tall_n 0
set tall_p 0
foreach key [array names shape] {
    lassign [dict get $shape($key) ring] - y0 - y1
    if {[string match *nfet* $key]} {
        set tall_n [expr {max($tall_n, $y1 - $y0)}]
    } else {
        set tall_p [expr {max($tall_p, $y1 - $y0)}]
    }
}

set n_ngate [llength $ngate_tracks]
set n_pgate [llength $pgate_tracks]
set track_y(ngate) 0.0
set y_nt      [expr {($n_ngate - 1) * $track_pitch + $track_half + 0.6 + $tall_n}]
set y_rail_n  [expr {$y_nt + 0.08}]
set track_y(chan) [expr {$y_nt + 0.8}]
set y_t7      [track_at chan 7]
set y_pb      [expr {$y_t7 + 0.7}]
set y_rail_p  [expr {$y_pb - 0.08}]
set track_y(pgate) [expr {$y_pb + $tall_p + 0.6 + $track_half}]
set y_pg_top  [expr {[track_at pgate [expr {$n_pgate - 1}]] + $track_half}]
set y_jog     [expr {$y_pg_top + 0.7}]

lassign $cf_plate - cf_plate_y0 - cf_plate_y1
proc uy {r} { return [expr {$::y_arr0 + $r * $::cf_pitch_y}] }
set y_arr0 [expr {$y_jog + 0.6 - $cf_plate_y0}]

# ------------------------------------------------------------------------------
# Switch rows
# ------------------------------------------------------------------------------

load ctcore
box values 0 0 0 0

set wells {}
foreach col $columns {
    lassign $col name x pdev ndev
    foreach dev [list $pdev $ndev] kind {p n} {
        if {$dev eq ""} continue
        lassign $dev model w l left right gate
        set key $model,$w,$l
        set info $shape($key)
        lassign [dict get $info ring] - ry0 - ry1
        if {$kind eq "n"} {
            set y [expr {$y_nt - $ry1}]
            set rail VSS
        } else {
            set y [expr {$y_pb - $ry0}]
            set rail [expr {$left eq "VEXC" || $right eq "VEXC" ? "VEXC" : "VDD"}]
            lappend wells [list $rail [shift [dict get $info well] $x $y]]
        }
        place ${name}_$kind $mos($key) $x $y

        lassign [dict get $info stripes] s_left s_right
        hook_stripe $kind [shift $s_left $x $y] $left $rail
        hook_stripe $kind [shift $s_right $x $y] $right $rail
        hook_gate $kind [shift [dict get $info gate] $x $y] $gate
    }
}

# One n-well for each supply's run of pfets
set wells [lsort -real -index {1 0} $wells]
foreach rail {VDD VEXC} {
    set runs {}
    foreach well $wells {
        lassign $well net box
        if {$net ne $rail} continue
        lassign $box x0 y0 x1 y1
        if {[llength $runs] && $x0 - [lindex $runs end 2] < 2.0} {
            lassign [lindex $runs end] a b c d
            lset runs end [list [expr {min($a, $x0)}] [expr {min($b, $y0)}] \
                                [expr {max($c, $x1)}] [expr {max($d, $y1)}]]
        } else {
            lappend runs $box
        }
    }
    foreach run $runs {
        rect nwell {*}$run
        lassign $run x0 - x1 -
        lappend rail_runs($rail) [list $x0 $x1]
    }
}

# Rails on the guard-ring sides that face the channel
set x_row0 [expr {$x_left - 1.2}]
set x_row1 [expr {$x_right + 1.2}]
hwire metal1 [expr {$y_nt + 0.08}] $x_row0 $x_row1 0.25
foreach rail {VDD VEXC} {
    foreach run $rail_runs($rail) {
        lassign $run x0 x1
        hwire metal1 [expr {$y_pb - 0.08}] [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] 0.25
    }
}

# The VEXC well splits the VDD rail, so a channel track joins the halves
foreach x [list [expr {[gap 1] - 0.6}] [expr {[gap 3] + 0.6}]] {
    via1 $x $y_rail_p
    vwire metal2 $x $y_rail_p [track_at chan $chan_track(VDD)] 0.115
    via2 $x [track_at chan $chan_track(VDD)]
    on_track chan $chan_track(VDD) VDD $x
}

# Gate lines used on both rows, away from the sense-node tracks
connector [gap 0] ngate rng_buf pgate rng_buf
connector [gap 6] ngate rng_bar pgate rng_bar
connector [expr {[gap 1] + 0.5}] ngate x_bar pgate x_bar
connector [expr {[gap 3] - 0.5}] ngate x_buf pgate x_buf
connector [expr {[gap 5] - 0.5}] ngate azi_buf pgate azi_buf
connector [expr {[gap 5] + 0.5}] ngate azi_bar pgate azi_bar

# ------------------------------------------------------------------------------
# Cf bank
# ------------------------------------------------------------------------------

# Units of the middle row are the bank. The ring around it is dummies with
# both plates on VSS, which the match drops as shorted. Each dummy joins its
# plates through a via3 in its lower margin, and the ring runs along the
# dummies' top-plate contacts.
for {set r 0} {$r < 3} {incr r} {
    for {set a 0} {$a < 10} {incr a} {
        set x [ux $a]
        set y [uy $r]
        cf_unit $x $y
        if {$r == 1 && $a > 0 && $a < 9} continue
        hwire metal4 [expr {$y + $cf_top_y}] [expr {$x - 0.17}] [expr {$x + $tie_dummy + 0.165}] 0.17
        vwire metal4 [expr {$x + $tie_dummy}] [expr {$y + $cf_tap_y}] [expr {$y + $cf_top_y}] 0.165
        via3 [expr {$x + $tie_dummy}] [expr {$y + $cf_tap_y}]
    }
}
foreach r {0 2} {
    hwire metal4 [expr {[uy $r] + $cf_top_y}] [expr {[ux 0] - 0.17}] [expr {[ux 9] + $tie_dummy + 0.165}] 0.17
}
foreach a {0 9} {
    vwire metal4 [expr {[ux $a] + $tie_dummy}] [expr {[uy 0] + $cf_tap_y}] [expr {[uy 2] + $cf_top_y}] 0.165
}

# Bottom plates straight down into the channel, between each pair of switches
foreach unit $bank c {0 1 2 3 4 5 6 7} {
    lassign $unit side net
    set x [pc $c]
    set y [track_at chan $chan_track($net)]
    via2 $x [expr {[uy 1] + $cf_tap_y}]
    vwire metal2 $x [expr {[uy 1] + $cf_tap_y}] $y 0.115
    via2 $x $y
    on_track chan $chan_track($net) $net $x
}

# The dummy ring reaches the VSS rail from the dummy below the fifth unit
set x_dummy [expr {[ux 5] + $tap_dummy}]
via2 $x_dummy [expr {[uy 0] + $cf_tap_y}]
vwire metal2 $x_dummy [expr {[uy 0] + $cf_tap_y}] $y_jog 0.115
hwire metal2 $y_jog [expr {$x_dummy - 0.115}] [expr {[gap 4] + 0.115}] 0.115
vwire metal2 [gap 4] $y_jog $y_rail_n 0.115
via1 [gap 4] $y_rail_n

# ------------------------------------------------------------------------------
# Sense-node bars
# ------------------------------------------------------------------------------

# Top plates rise on metal5. The S1 units stop on a metal4 bar, which the S2
# strips cross on their way to the metal5 bar above it.
set yb1 [expr {[uy 2] + $cf_plate_y1 + 1.4}]
set yb2 [expr {$yb1 + 3.2}]
set x_s2 [expr {$x_left - 5.0}]
set x_s1 [expr {$x_right + 5.0}]

# Each top plate leaves its own plate on a minimum metal4 stub and crosses
# the gap between the rows. Its via4 sits on the dummy above, as high as the
# dummy's tie allows, since Magic's fringe capacitance reaches 8 um.
set y_via4 [expr {[uy 2] + 0.4}]
set s1_x {}
set s2_x {}
foreach unit $bank c {0 1 2 3 4 5 6 7} {
    set x [ux [expr {$c + 1}]]
    set y $y_via4
    vwire metal4 $x [expr {[uy 1] + $cf_top_y}] $y 0.15
    via4 $x $y 0.59
    if {[lindex $unit 0] eq "P"} {
        vwire metal5 $x $y $yb2 0.8
        lappend s2_x $x
    } else {
        vwire metal5 $x $y $yb1 0.8
        via4 $x $yb1
        lappend s1_x $x
    }
}
hwire metal4 $yb1 [expr {[tcl::mathfunc::min {*}$s1_x] - 0.8}] [expr {$x_s1 + 0.8}] 0.8
hwire metal5 $yb2 [expr {$x_s2 - 0.8}] [expr {[tcl::mathfunc::max {*}$s2_x] + 0.8}] 0.8

# Down to the channel beyond the switch rows, where no other track reaches
via4 $x_s1 $yb1
foreach x [list $x_s1 $x_s2] net {S1 S2} y_top [list $yb1 $yb2] {
    set y [track_at chan $chan_track($net)]
    vwire metal5 $x $y $y_top 0.8
    via4 $x $y
    via3 $x $y
    on_track chan $chan_track($net) $net $x
}

# ------------------------------------------------------------------------------
# C_R pair
# ------------------------------------------------------------------------------

lassign [dict get $cap(cr) capm] - - cr_capm_x1 -
lassign [dict get $cap(cr) plate] - cr_plate_y0 - -
lassign [dict get $cap(cr) top] cr_top_x0 - cr_top_x1 -
lassign [dict get $cap(cr) strip] - - cr_strip_x1 -
set cr_top_x [expr {($cr_top_x0 + $cr_top_x1) / 2.0}]
set cr_tap   [expr {$cr_capm_x1 + 0.38}]
set y_cr     [expr {$yb2 + 8.0 - $cr_plate_y0}]

# The pair sits 8 um above the S2 bar. Closer, the bar adds to S2's share of
# the cr_drive plates and the pair no longer matches.
set x_mid    [expr {([ux 0] + [ux 9]) / 2.0}]
proc cr_x {i} { return [expr {$::x_mid + ($i - 1.5) * $::cr_pitch_x}] }

# Dummy, S1 unit, S2 unit, dummy
for {set i 0} {$i < 4} {incr i} {
    place cr_$i $cell(cr) [cr_x $i] $y_cr
    via2 [expr {[cr_x $i] + $cr_tap}] $y_cr
}

# Dummies tie to the bank's top dummy row
foreach i {0 3} a {2 7} {
    set x [expr {[cr_x $i] + $cr_tap}]
    set x_to [expr {[ux $a] + $tap_dummy}]
    set y_turn [expr {[uy 2] + $cf_plate_y1 + 0.6}]
    rect metal4 [expr {[cr_x $i] + $cr_top_x}] [expr {$y_cr - 0.5}] \
                [expr {[cr_x $i] + $cr_strip_x1 + 0.08}] [expr {$y_cr + 0.5}]
    vwire metal2 $x $y_turn $y_cr 0.115
    hwire metal2 $y_turn [expr {min($x, $x_to) - 0.115}] [expr {max($x, $x_to) + 0.115}] 0.115
    vwire metal2 $x_to [expr {[uy 2] + $cf_tap_y}] $y_turn 0.115
    via2 $x_to [expr {[uy 2] + $cf_tap_y}]
}

# Bottom plates join and drop between the fixed units, midway between their
# sense-node risers, to the gap between the drives
set x_cr1 [expr {[cr_x 1] + $cr_tap}]
set x_cr2 [expr {[cr_x 2] + $cr_tap}]
set x_drop [gap 2]
hwire metal2 $y_cr [expr {min($x_drop, $x_cr1) - 0.115}] [expr {max($x_drop, $x_cr2) + 0.115}] 0.115
vwire metal2 $x_drop [track_at chan $chan_track(cr_drive)] $y_cr 0.115
via2 $x_drop [track_at chan $chan_track(cr_drive)]
on_track chan $chan_track(cr_drive) cr_drive $x_drop

# Both top plates leave downward on the same narrow metal4 stub, so that each
# sees the same part of its own bottom plate. S1 passes under the S2 bar.
lassign [dict get $cap(cr) top] - cr_top_y0 - -
set y_stub [expr {$y_cr + $cr_top_y0 + 0.1}]
vwire metal4 [expr {[cr_x 1] + $cr_top_x}] [expr {$yb1 - 0.8}] $y_stub 0.165
hwire metal4 [expr {$yb1 - 0.4}] [expr {[cr_x 1] + $cr_top_x - 0.4}] [expr {[cr_x 1] + $cr_top_x + 0.4}] 0.4
vwire metal4 [expr {[cr_x 2] + $cr_top_x}] $yb2 $y_stub 0.165
via4 [expr {[cr_x 2] + $cr_top_x}] $yb2

# ------------------------------------------------------------------------------
# C_CLS arrays
# ------------------------------------------------------------------------------

lassign [dict get $cap(cls) plate] cls_plate_x0 cls_plate_y0 cls_plate_x1 cls_plate_y1
lassign [dict get $cap(cls) top] cls_top_x0 cls_top_y0 cls_top_x1 -
lassign [dict get $cap(cls) strip] cls_strip_x0 - cls_strip_x1 cls_strip_y1
set cls_top_x [expr {($cls_top_x0 + $cls_top_x1) / 2.0}]

# The arrays sit under the rows, P under the left half and N under the right.
# The output joins the top plates on a bar above each array. The bottom plates
# join on a bar below it, reached down the gap between the arrays.
set x_centre   [expr {($x_left + $x_right) / 2.0}]
set y_exit     [expr {$track_y(ngate) - $track_half - 0.65}]
set y_top      [expr {$y_exit - 1.8}]
set cls_y1     [expr {$y_top - 1.5 - $cls_plate_y1}]
set cls_y0     [expr {$cls_y1 - $cls_pitch_y}]
set y_bot      [expr {$cls_y0 + $cls_plate_y0 - 1.5}]
set x_side(P)  [expr {$x_centre - 1.4}]
set x_side(N)  [expr {$x_centre + 1.4}]
set x_cls0(P)  [expr {$x_side(P) - 0.8 - $cls_plate_x1 - $cls_pitch_x}]
set x_cls0(N)  [expr {$x_side(N) + 0.8 - $cls_plate_x0}]

foreach side {P N} out {VOUTP VOUTN} bottom {clsp clsn} {
    set tops {}
    set strips {}
    for {set i 0} {$i < 2} {incr i} {
        set x [expr {$x_cls0($side) + $i * $cls_pitch_x}]
        place cls_${side}_${i}_0 $cell(cls) $x $cls_y0
        place cls_${side}_${i}_1 $cell(cls) $x $cls_y1
        rect metal4 [expr {$x + $cls_top_x - 2.0}] [expr {$cls_y0 + $cls_top_y0}] \
                    [expr {$x + $cls_top_x + 2.0}] [expr {$y_top + 1.0}]
        rect metal4 [expr {$x + $cls_strip_x0 - 0.08}] [expr {$y_bot - 0.5}] \
                    [expr {$x + $cls_strip_x1 + 0.08}] [expr {$cls_y1 + $cls_strip_y1 + 0.08}]
        lappend tops [expr {$x + $cls_top_x}]
        lappend strips [expr {$x + ($cls_strip_x0 + $cls_strip_x1) / 2.0}]
    }

    # Both leave the channel downward between columns, so that no track of
    # theirs passes the sense-node drop. The bottom plates turn towards the
    # centre, away from the output's drop.
    set dir [expr {$side eq "P" ? -1 : 1}]
    set suffix [string tolower $side]
    set x_out [expr {[column_x re_$suffix] - $dir * $col_pitch / 2.0}]
    set x_bottom [expr {[column_x ls_$suffix] - $dir * $col_pitch / 2.0}]
    set y_out [track_at chan $chan_track($out)]
    set y_bottom [track_at chan $chan_track($bottom)]

    lappend tops $x_out
    hwire metal4 $y_top [expr {[tcl::mathfunc::min {*}$tops] - 2.0}] [expr {[tcl::mathfunc::max {*}$tops] + 2.0}] 1.0
    via3 $x_out $y_out
    on_track chan $chan_track($out) $out $x_out
    vwire metal4 $x_out $y_top $y_out 0.25

    lappend strips $x_side($side)
    hwire metal4 $y_bot [expr {[tcl::mathfunc::min {*}$strips] - 0.5}] [expr {[tcl::mathfunc::max {*}$strips] + 0.5}] 0.5
    via3 $x_bottom $y_bottom
    on_track chan $chan_track($bottom) $bottom $x_bottom
    vwire metal4 $x_bottom $y_exit $y_bottom 0.25
    hwire metal4 $y_exit [expr {min($x_side($side), $x_bottom) - 0.25}] [expr {max($x_side($side), $x_bottom) + 0.25}] 0.25
    vwire metal4 $x_side($side) $y_bot $y_exit 0.25
}

# ------------------------------------------------------------------------------
# Tracks and labels
# ------------------------------------------------------------------------------

paint_tracks

proc track_pin {region net} {
    global track_x ngate_tracks pgate_tracks chan_track
    switch $region {
        ngate { set index [lsearch -exact $ngate_tracks $net] }
        pgate { set index [lsearch -exact $pgate_tracks $net] }
        chan  { set index $chan_track($net) }
    }
    set xs $track_x($region,$index,$net)
    pin $net metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}] [track_at $region $index]
}

pin VSS  metal1 $x_row0 $y_rail_n
pin VDD  metal1 [expr {[pc 0] - $pair_half}] $y_rail_p
pin VEXC metal1 [pc 2] $y_rail_p
pin S1   metal4 [expr {[tcl::mathfunc::min {*}$s1_x] - 0.7}] $yb1
pin S2   metal5 $x_s2 $yb2
foreach net {azi_buf az_buf re_buf ree_buf ls_buf rng_buf rng_bar x_bar x_buf azi_bar} {
    track_pin ngate $net
}
foreach net {az_bar re_bar ree_bar ls_bar} {
    track_pin pgate $net
}
foreach net {VCM PM OP ON VOUTP VOUTN cfp1 cfp2 cfp3 cfn1 cfn2 cfn3 cr_drive clsp clsn azi_midp azi_midn} {
    track_pin chan $net
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $out_dir/ctcore.gds
puts "ctcore: wrote $out_dir/ctcore.gds"
quit -noprompt
