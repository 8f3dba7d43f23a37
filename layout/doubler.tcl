# device sizes: W is the total width in um, split evenly over the fingers
# columns: name kind W L fingers drain gate source bulk
set devices {
    inv.M1    p   1    0.4   1   pdb   PD      VDDA    VDDA
    inv.M2    n   0.5  0.45  1   pdb   PD      VSS     VSS

    drvf.M1   p   15   0.4   2   pg    IN      VDDA    VDDA
    drvf.M2   p   15   0.4   2   pg    ngb     VDDA    VDDA
    drvf.M3   n   0.9  0.45  1   pg    IN      pgx     VSS
    drvf.M4   n   0.9  0.45  1   pgx   ngb     VSS     VSS
    drvf.M5   p   2.55 0.4   1   ngx   IN      VDDA    VDDA
    drvf.M6   p   2.55 0.4   1   ng    pgb     ngx     VDDA
    drvf.M7   n   6    0.45  1   ng    IN      VSS     VSS
    drvf.M8   n   6    0.45  1   ng    pgb     VSS     VSS
    drvf.M9   p   6    0.4   1   ngb   ng      VDDA    VDDA
    drvf.M10  n   3    0.45  1   ngb   ng      VSS     VSS
    drvf.M11  p   6    0.4   1   pgb   pg      VDDA    VDDA
    drvf.M12  n   3    0.45  1   pgb   pg      VSS     VSS
    drvf.M13  p   120  0.4   12  OUT   PD      ph      VDDA
    drvf.M14  p   120  0.4   12  ph    pg      VDDA    VDDA
    drvf.M15  n   42   0.45  6   OUT   ng      nf      VSS
    drvf.M16  n   42   0.45  6   nf    PDB     VSS     VSS
    drvf.M17  n   0.5  0.45  1   OUT   PD      VSS     VSS
    drvf.M18  n   0.5  0.45  1   nf    PD      VSS     VSS

    drvc.M1   p   15   0.4   2   pg    IN      VDDA    VDDA
    drvc.M2   p   15   0.4   2   pg    ngb     VDDA    VDDA
    drvc.M3   n   0.9  0.45  1   pg    IN      pgx     VSS
    drvc.M4   n   0.9  0.45  1   pgx   ngb     VSS     VSS
    drvc.M5   p   1.8  0.4   1   ngx   IN      VDDA    VDDA
    drvc.M6   p   1.8  0.4   1   ng    pgb     ngx     VDDA
    drvc.M7   n   6    0.45  1   ng    IN      VSS     VSS
    drvc.M8   n   6    0.45  1   ng    pgb     VSS     VSS
    drvc.M9   p   6    0.4   1   ngb   ng      VDDA    VDDA
    drvc.M10  n   3    0.45  1   ngb   ng      VSS     VSS
    drvc.M11  p   6    0.4   1   pgb   pg      VDDA    VDDA
    drvc.M12  n   3    0.45  1   pgb   pg      VSS     VSS
    drvc.M13  p   120  0.4   12  OUT   PD      ph      VDDA
    drvc.M14  p   120  0.4   12  ph    pg      VDDA    VDDA
    drvc.M15  n   42   0.45  6   OUT   ng      nf      VSS
    drvc.M16  n   42   0.45  6   nf    PDB     VSS     VSS
    drvc.M17  n   1.5  0.45  1   OUT   PD      VSS     VSS
    drvc.M18  n   1    0.45  1   nf    PD      VSS     VSS

    core.MNFA  n  4    0.6   1   tfa     tfb     VDDA    VSS
    core.MNFB  n  4    0.6   1   tfb     tfa     VDDA    VSS
    core.MPFA  p  38.5 0.5   5   VBOOST  tfb     tfa     wfa
    core.MPFB  p  38.5 0.5   5   VBOOST  tfa     tfb     wfb
    core.MWFA1 p  72   0.5   9   wfa     VBOOST  tfa     wfa
    core.MWFA2 p  0.5  2     1   wfa     tfa     VBOOST  wfa
    core.MWFB1 p  72   0.5   9   wfb     VBOOST  tfb     wfb
    core.MWFB2 p  0.5  2     1   wfb     tfb     VBOOST  wfb
    core.MNCA  n  12   0.6   2   tca     tcb     VDDA    VSS
    core.MNCB  n  12   0.6   2   tcb     tca     VDDA    VSS
    core.MPCA  p  24   0.5   3   VBOOST  tcb     tca     wca
    core.MPCB  p  24   0.5   3   VBOOST  tca     tcb     wcb
    core.MWCA1 p  60   0.5   8   wca     VBOOST  tca     wca
    core.MWCA2 p  0.5  2     1   wca     tca     VBOOST  wca
    core.MWCB1 p  60   0.5   8   wcb     VBOOST  tcb     wcb
    core.MWCB2 p  0.5  2     1   wcb     tcb     VBOOST  wcb
    core.MPRFA n  8    0.45  2   VDDA    PDB     tfa     VSS
    core.MPRFB n  8    0.45  2   VDDA    PDB     tfb     VSS
    core.MPRCA n  4    0.45  1   VDDA    PDB     tca     VSS
    core.MPRCB n  4    0.45  1   VDDA    PDB     tcb     VSS
    core.MWFA3 n  1    0.6   1   VDDA    PDB     wfa     VSS
    core.MWFB3 n  1    0.6   1   VDDA    PDB     wfb     VSS
    core.MWCA3 n  1    0.6   1   VDDA    PDB     wca     VSS
    core.MWCB3 n  1    0.6   1   VDDA    PDB     wcb     VSS
}

# flying capacitors: side of one cap_cmim unit and units a side
set fine_cap {57.75 2}
set coarse_cap {63.25 2}

# well capacitors to VBOOST, one cap_cmim unit of this side above each well
set well_cap 10

# row order: each group is one well or substrate region inside its own tap ring
set groups(inv) {
    {p VDDA {M1}}
    {n VSS {M2}}
}
set groups(drvf) {
    {p VDDA {M1 M2 M5 M6 M9 M11 M13 M14}}
    {n VSS {M3 M4 M7 M8 M10 M12 M15 M16 M17 M18}}
}
set groups(drvc) $groups(drvf)
set groups(core) {
    {p wca {MWCA2 MWCA1 MPCA}}
    {p wfa {MWFA2 MWFA1 MPFA}}
    {n VSS {MWCA3 MWFA3 MPRCA MNCA MPRFA MNFA MNFB MPRFB MNCB MPRCB MWFB3 MWCB3}}
    {p wfb {MPFB MWFB1 MWFB2}}
    {p wcb {MPCB MWCB1 MWCB2}}
}

# channel tracks, net and width, from the row outwards
set shared_sd {{VDDA 3} {VSS 3}}
set shared_gate {{PD 0.6} {PDB 0.6}}
set tracks(inv,sd) {{pdb 0.6}}
set tracks(inv,gate) {}
set tracks(drvf,sd) {{pg 0.6} {pgx 0.6} {ngx 0.6} {ng 0.6} {ngb 0.6} {pgb 0.6} {ph 2} {nf 2} {OUT 4}}
set tracks(drvf,gate) {{IN 0.6} {ngb 0.6} {pgb 0.6} {ng 0.6} {pg 0.6}}
set tracks(drvc,sd) $tracks(drvf,sd)
set tracks(drvc,gate) $tracks(drvf,gate)
set tracks(core,sd) {{VBOOST 4} {tfa 2} {tfb 2} {tca 2} {tcb 2} {wca 0.6} {wfa 0.6} {wfb 0.6} {wcb 0.6}}
set tracks(core,gate) {{tfa 0.6} {tfb 0.6} {tca 0.6} {tcb 0.6} {VBOOST 0.6}}

# instances: block, cell, ports of the cell on nets of the doubler, mirrored
set blocks {
    {inv   inv  {PDB pdb}                            0}
    {xca   drvc {IN PCA OUT bca PDB pdb}             0}
    {xfa   drvf {IN PFA OUT bfa PDB pdb}             0}
    {core  core {PDB pdb}                            0}
    {xfb   drvf {IN PFB OUT bfb PDB pdb}             1}
    {xcb   drvc {IN PCB OUT bcb PDB pdb}             1}
}
set globals {VDDA VSS PD pdb}
set ports {VDDA VSS VBOOST PD PFA PFB PCA PCB}

# where a net crosses from the gate channel to the source-drain channel, when not at its first gate
set crossings(core) {tfa MWFA2 tfb MWFB2 tca MWCA2 tcb MWCB2 VBOOST {MWFA1 MWFB1}}
set crossings(inv) {}
set crossings(drvf) {}
set crossings(drvc) {}

# spacings and widths, in um
set track_space 0.6
set ring_width 0.6
set ring_gap 1.0
set well_margin 0.7
set group_gap 4.0
set device_gap 1.2
set sd_stub 0.4
set gate_stub 0.36
set crossing_width 0.5

file mkdir build/layout
cd build/layout
drc off
snap internal

proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

# device cells from the kit's generators
proc device_cell {kind width length fingers} {
    global cells
    set finger [expr {double($width) / $fingers}]
    set name [string map {. p} "dbl_${kind}_w${finger}_l${length}_f${fingers}"]
    if {[info exists cells($name)]} {
        return $name
    }
    load $name
    set options [list w $finger l $length nf $fingers guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 1]
    if {$kind eq "n"} {
        sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] $options]
    } else {
        sg13g2::sg13_hv_pmos_draw [dict merge [sg13g2::sg13_hv_pmos_defaults] $options]
    }
    set suffix [expr {$fingers > 1 ? "0" : ""}]
    findlabel D$suffix
    set first [lindex [box values] 0]
    set centre [lindex [box values] 1]
    findlabel G$suffix
    set gate_y [lindex [box values] 1]
    set step [expr {$length + 0.38}]
    set cells($name) [list $first $centre $gate_y $step $finger]
    return $name
}

proc cap_cell {side} {
    set name [string map {. p} "dbl_cmim_$side"]
    load $name
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    return $name
}

# device table; the tallest finger sets the height of the row
set row_top 0
foreach {name kind width length fingers drain gate source bulk} $devices {
    set device($name) [list $kind $width $length $fingers $drain $gate $source $bulk]
    set row_top [expr {max($row_top, double($width) / $fingers)}]
}

# track heights, shared tracks first so that they line up across blocks
proc track_places {list start direction} {
    global track_space
    set places {}
    set edge $start
    foreach track $list {
        lassign $track net width
        set near $edge
        set far [expr {$edge + $direction * $width}]
        dict set places $net [list [expr {($near + $far) / 2.0}] $width]
        set edge [expr {$far + $direction * $track_space}]
    }
    return $places
}

set ring_bottom [expr {-$ring_gap - $ring_width}]
set ring_top [expr {$row_top + 0.4 + $ring_gap}]
set sd_start [expr {$ring_bottom - 0.7}]
set gate_start [expr {$ring_top + $ring_width + 0.7}]

# group and block widths, before placing
proc device_span {name} {
    global device
    lassign $device($name) kind width length fingers
    return [expr {$fingers * ($length + 0.38) + 0.3}]
}

proc group_width {cell group} {
    global device_gap ring_gap ring_width
    lassign $group kind bulk members
    set width [expr {2 * ($ring_gap + $ring_width)}]
    foreach member $members {
        set width [expr {$width + [device_span $cell.$member]}]
    }
    return [expr {$width + $device_gap * ([llength $members] - 1)}]
}

proc block_width {cell} {
    global groups group_gap well_margin
    set width 0
    foreach group $groups($cell) {
        set width [expr {$width + [group_width $cell $group] + 2 * $well_margin}]
    }
    return [expr {$width + $group_gap * ([llength $groups($cell)] - 1)}]
}

# drawing a block: devices, rings, stubs, crossings and tracks
proc net_of {block_name map net} {
    global globals
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {$net in $globals || $block_name in {core inv}} {
        return $net
    }
    return ${block_name}_$net
}

proc places_of {block_name map list start direction} {
    set places [dict create]
    dict for {net place} [track_places $list $start $direction] {
        dict set places [net_of $block_name $map $net] $place
    }
    return $places
}

proc track_edges {places net} {
    lassign [dict get $places $net] y width
    return [list [expr {$y - $width / 2.0}] [expr {$y + $width / 2.0}]]
}

proc draw_block {block left} {
    global groups device tracks shared_sd shared_gate crossings cells
    global ring_bottom ring_top ring_width ring_gap well_margin group_gap device_gap
    global sd_start gate_start sd_stub gate_stub crossing_width rings
    lassign $block block_name cell map mirrored

    set sd [places_of $block_name $map [concat $shared_sd $tracks($cell,sd)] $sd_start -1]
    set gates [places_of $block_name $map [concat $shared_gate $tracks($cell,gate)] $gate_start 1]
    set sd_xs [dict create]
    set gate_xs [dict create]
    set stub_of [dict create]

    set group_list $groups($cell)
    if {$mirrored} {
        set group_list [lreverse $group_list]
    }
    set x $left
    foreach group $group_list {
        lassign $group kind bulk members
        if {$mirrored} {
            set members [lreverse $members]
        }
        set ring_left [expr {$x + $well_margin}]
        set x [expr {$ring_left + $ring_width + $ring_gap}]
        set gaps {}
        foreach member $members {
            if {$x > $ring_left + $ring_width + $ring_gap} {
                lappend gaps [expr {$x - $device_gap / 2.0}]
            }
            lassign $device($cell.$member) dkind width length fingers drain gate source
            set name [device_cell $dkind $width $length $fingers]
            lassign $cells($name) first centre gate_y step finger
            set flip [expr {$mirrored || [regexp {B[0-9]?$} $member]}]
            set origin_x [expr {$x + 0.15 - $first}]
            set origin_y [expr {$finger / 2.0 - $centre}]
            load doubler
            box values 0 0 0 0
            getcell $name child 0 0 parent [um $origin_x]um [um $origin_y]um

            # source and drain stubs down to their tracks
            for {set k 0} {$k <= $fingers} {incr k} {
                set strip [expr {$x + 0.15 + $k * $step}]
                set odd [expr {($k + ($flip && $fingers % 2)) % 2}]
                set net [net_of $block_name $map [expr {$odd ? $source : $drain}]]
                lassign [track_edges $sd $net] low high
                set x1 [expr {$strip - $sd_stub / 2.0}]
                set x2 [expr {$strip + $sd_stub / 2.0}]
                rect metal1 $x1 $low $x2 0.07
                rect via1 $x1 $low $x2 $high
                dict lappend sd_xs $net $strip
            }

            # gate strap over the poly contacts, and one stub up to the gate channel
            set pad_bottom [expr {$gate_y + $origin_y - 0.08}]
            set pad_top [expr {$gate_y + $origin_y + 0.08}]
            set first_gate [expr {$x + 0.15 + $step / 2.0}]
            set last_gate [expr {$first_gate + ($fingers - 1) * $step}]
            rect metal1 [expr {$first_gate - $length / 2.0}] $pad_bottom [expr {$last_gate + $length / 2.0}] $pad_top
            set stub [expr {$flip ? $last_gate : $first_gate}]
            set net [net_of $block_name $map $gate]
            lassign [track_edges $gates $net] low high
            set x1 [expr {$stub - $gate_stub / 2.0}]
            set x2 [expr {$stub + $gate_stub / 2.0}]
            rect metal1 $x1 $pad_bottom $x2 $high
            rect via1 $x1 $low $x2 $high
            dict lappend gate_xs $net $stub
            dict set stub_of $member $stub
            set x [expr {$x + [device_span $cell.$member] + $device_gap}]
        }
        set ring_right [expr {$x - $device_gap + $ring_gap + $ring_width}]

        # tap ring, contacted on its two sides only, so that stubs cross the other two
        if {$kind eq "p"} {
            set tap hvnsd
            set contact hvnsc
        } else {
            set tap hvpsd
            set contact hvpsc
        }
        set outer_top [expr {$ring_top + $ring_width}]
        rect $tap $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring_width}]
        rect $tap $ring_left $ring_top $ring_right $outer_top
        set net [net_of $block_name $map $bulk]
        lassign [track_edges $sd $net] low high
        foreach side [list $ring_left [expr {$ring_right - $ring_width}]] {
            rect $tap $side $ring_bottom [expr {$side + $ring_width}] $outer_top
            rect $contact [expr {$side + 0.07}] [expr {$ring_bottom + 0.07}] \
                [expr {$side + $ring_width - 0.07}] [expr {$outer_top - 0.07}]
            rect metal1 [expr {$side + 0.07}] $low [expr {$side + $ring_width - 0.07}] [expr {$ring_bottom + 0.3}]
            rect via1 [expr {$side + 0.07}] $low [expr {$side + $ring_width - 0.07}] $high
            dict lappend sd_xs $net [expr {$side + $ring_width / 2.0}]
            foreach member $members {
                lappend rings($block_name,$member) [expr {$side + $ring_width / 2.0}]
            }
        }

        # contacted islands between devices, which keep every part of the ring within 6 um of a contact
        foreach gap $gaps {
            foreach edge [list $ring_bottom $ring_top] {
                rect $contact [expr {$gap - 0.15}] [expr {$edge + 0.07}] [expr {$gap + 0.15}] [expr {$edge + $ring_width - 0.07}]
            }
        }
        if {$kind eq "p"} {
            rect nwell [expr {$ring_left - $well_margin}] [expr {$ring_bottom - $well_margin}] \
                [expr {$ring_right + $well_margin}] [expr {$outer_top + $well_margin}]
        }
        set x [expr {$ring_right + $well_margin + $group_gap}]
    }
    set right [expr {$x - $group_gap}]

    # crossings between the channels, on metal3 over the row
    dict for {net place} $gates {
        if {![dict exists $sd $net] || ![dict exists $gate_xs $net]} {
            continue
        }
        if {[dict exists $crossings($cell) $net]} {
            set places [lmap member [dict get $crossings($cell) $net] {dict get $stub_of $member}]
        } else {
            set places [list [lindex [dict get $gate_xs $net] 0]]
        }
        lassign [track_edges $gates $net] gate_low gate_high
        lassign [track_edges $sd $net] sd_low sd_high
        foreach place $places {
            set x1 [expr {$place - $crossing_width / 2.0}]
            set x2 [expr {$place + $crossing_width / 2.0}]
            rect metal3 $x1 $sd_low $x2 $gate_high
            rect via2 $x1 $gate_low $x2 $gate_high
            rect via2 $x1 $sd_low $x2 $sd_high
            dict lappend sd_xs $net $place
        }
    }
    if {[dict exists $sd pdb] && [dict exists $sd_xs pdb] && ![dict exists $gate_xs pdb]} {
        set place [expr {[lindex [dict get $sd_xs pdb] end] + 1.0}]
        lassign [track_edges $gates pdb] gate_low gate_high
        lassign [track_edges $sd pdb] sd_low sd_high
        rect metal3 [expr {$place - 0.25}] $sd_low [expr {$place + 0.25}] $gate_high
        rect via2 [expr {$place - 0.25}] $gate_low [expr {$place + 0.25}] $gate_high
        rect via2 [expr {$place - 0.25}] $sd_low [expr {$place + 0.25}] $sd_high
        dict lappend sd_xs pdb $place
    }

    # local tracks, from their first stub to their last
    foreach {places xs shared} [list $sd $sd_xs {VDDA VSS} $gates $gate_xs {PD pdb}] {
        dict for {net place} $places {
            if {$net in $shared || ![dict exists $xs $net]} {
                continue
            }
            set list [lsort -real [dict get $xs $net]]
            lassign [track_edges $places $net] low high
            rect metal2 [expr {[lindex $list 0] - 0.4}] $low [expr {[lindex $list end] + 0.4}] $high
        }
    }
    return [list $right $sd $gates $sd_xs $gate_xs]
}

# floorplan: the core on the axis, each driver under its own capacitor
load doubler
set core_half [expr {[block_width core] / 2.0}]
lassign $fine_cap fine_side fine_count
lassign $coarse_cap coarse_side coarse_count
set fine_pitch [expr {$fine_side + 1.8}]
set fine_plate [expr {$fine_count * $fine_pitch - 0.6}]
set coarse_pitch [expr {$coarse_side + 1.8}]
set coarse_plate [expr {$coarse_count * $coarse_pitch - 0.6}]
set fine_centre [expr {$core_half + 14 + $fine_plate / 2.0}]
set coarse_centre [expr {$core_half + 14 + $fine_plate + 2 + $coarse_plate / 2.0}]
set centres [dict create \
    inv [expr {-$coarse_centre - [block_width drvc] / 2.0 - $group_gap - [block_width inv]}] \
    xca [expr {-$coarse_centre - [block_width drvc] / 2.0}] \
    xfa [expr {-$fine_centre - [block_width drvf] / 2.0}] \
    core [expr {-$core_half}] \
    xfb [expr {$fine_centre - [block_width drvf] / 2.0}] \
    xcb [expr {$coarse_centre - [block_width drvc] / 2.0}]]

set lowest 0
set previous -1e9
foreach block $blocks {
    set name [lindex $block 0]
    set left [dict get $centres $name]
    if {$left < $previous + $group_gap} {
        error "block $name overlaps the block to its left; widen the floorplan"
    }
    lassign [draw_block $block $left] right sd gates sd_xs gate_xs
    set drawn($name) [list $left $right $sd $gates $sd_xs $gate_xs]
    set previous $right
    dict for {net place} $sd {
        set lowest [expr {min($lowest, [lindex [track_edges $sd $net] 0])}]
    }
}

# shared tracks across the whole row
set row_left [lindex $drawn(inv) 0]
set row_right [lindex $drawn(xcb) 1]
foreach {net index} {VDDA 2 VSS 2 PD 3 pdb 3} {
    lassign [track_edges [lindex $drawn(core) $index] $net] low high
    rect metal2 $row_left $low $row_right $high
}

# flying capacitors, bottom plates on metal5 over their drivers
set cap_bottom [expr {$lowest - 2.0}]
set fine_cell [cap_cell $fine_side]
set coarse_cell [cap_cell $coarse_side]
load doubler
foreach side {-1 1} {
    foreach cell [list $fine_cell $coarse_cell] units [list $fine_side $coarse_side] count [list $fine_count $coarse_count] \
            pitch [list $fine_pitch $coarse_pitch] plate [list $fine_plate $coarse_plate] \
            centre [list $fine_centre $coarse_centre] {
        set x0 [expr {$side * $centre - $plate / 2.0}]
        for {set column 0} {$column < $count} {incr column} {
            for {set row 0} {$row < $count} {incr row} {
                set x [expr {$x0 + $column * $pitch + ($units + 1.2) / 2.0}]
                set y [expr {$cap_bottom + $row * $pitch + ($units + 1.2) / 2.0}]
                box values 0 0 0 0
                getcell $cell child 0 0 parent [um $x]um [um $y]um
            }
        }

        # one bottom plate under the units, and their top plates joined across the gaps
        if {$count == 1} {
            continue
        }
        rect metal5 $x0 $cap_bottom [expr {$x0 + $plate}] [expr {$cap_bottom + $plate}]
        for {set row 0} {$row < $count} {incr row} {
            set y [expr {$cap_bottom + $row * $pitch + ($units + 1.2) / 2.0}]
            rect metal6 [expr {$x0 + 10}] [expr {$y - 3}] [expr {$x0 + $plate - 10}] [expr {$y + 3}]
            set x [expr {$x0 + $row * $pitch + ($units + 1.2) / 2.0}]
            rect metal6 [expr {$x - 3}] [expr {$cap_bottom + 10}] [expr {$x + 3}] [expr {$cap_bottom + $plate - 10}]
        }
    }
}

# bottom plates: the driver output track stacked up to metal5 along its length
foreach {name} {xca xfa xfb xcb} {
    lassign $drawn($name) left right sd gates sd_xs
    set net [dict get [lindex [lsearch -inline -index 0 $blocks $name] 2] OUT]
    lassign [track_edges $sd $net] low high
    set list [lsort -real [dict get $sd_xs $net]]
    stack {via2 via3 via4} [expr {[lindex $list 0] - 0.4}] $low [expr {[lindex $list end] + 0.4}] $high
}

# top plates: metal2 track to TopMetal1 beside the core, then to the plate
lassign $drawn(core) core_left core_right sd gates sd_xs
set fine_top [expr {$cap_bottom + $fine_plate}]
foreach side {-1 1} fine {tfa tfb} coarse {tca tcb} {
    set edge [expr {$side > 0 ? $core_right : $core_left}]
    set fine_x [expr {$edge + $side * 10}]
    set coarse_x [expr {$edge + $side * 3.5}]
    foreach net [list $fine $coarse] x [list $fine_x $coarse_x] {
        lassign [track_edges $sd $net] low high
        set list [lsort -real [dict get $sd_xs $net]]
        set near [expr {$side > 0 ? [lindex $list 0] : [lindex $list end]}]
        rect metal2 [expr {min($near, $x - 1.5)}] $low [expr {max($near, $x + 1.5)}] $high
        stack {via2 via3 via4 metal6} [expr {$x - 1.5}] $low [expr {$x + 1.5}] $high
        rect via5 [expr {$x - 1.1}] [expr {$low + 0.35}] [expr {$x + 1.1}] [expr {$high - 0.35}]
    }
    lassign [track_edges $sd $fine] low high
    set plate_edge [expr {$side * ($fine_centre - $fine_plate / 2.0 + 2)}]
    rect metal6 [expr {min($fine_x, $plate_edge)}] [expr {($low + $high) / 2 - 3}] \
        [expr {max($fine_x, $plate_edge)}] [expr {($low + $high) / 2 + 3}]
    set route [expr {$fine_top + 2}]
    lassign [track_edges $sd $coarse] low high
    rect metal6 [expr {$coarse_x - 1.5}] $low [expr {$coarse_x + 1.5}] [expr {$route + 6}]
    set plate_edge [expr {$side * ($coarse_centre + $coarse_plate / 2.0 - 0.6 - 2)}]
    rect metal6 [expr {min($coarse_x, $plate_edge)}] $route [expr {max($coarse_x, $plate_edge)}] [expr {$route + 6}]
}

# well capacitors above the gate channel, each on the ring side nearer the axis: the bottom plate drops to
# the VBOOST gate track, and a TopMetal1 strap takes the top plate over the row to the well's own track
set well_cell [cap_cell $well_cap]
load doubler
lassign $drawn(core) core_left core_right sd gates
lassign [track_edges $gates VBOOST] boost_low boost_high
set well_bottom [expr {$boost_high + 2.0}]
set well_centre [expr {$well_bottom + ($well_cap + 1.2) / 2.0}]
foreach {net member} {wca MWCA1 wfa MWFA1 wfb MWFB1 wcb MWCB1} {
    set sides [lsort -real $rings(core,$member)]
    set x [expr {[lindex $sides 0] < 0 ? [lindex $sides end] : [lindex $sides 0]}]
    box values 0 0 0 0
    getcell $well_cell child 0 0 parent [um $x]um [um $well_centre]um

    set drop [expr {$x < 0 ? $x - 3 : $x + 3}]
    stack {via2 via3 via4} [expr {$drop - 1.0}] $boost_low [expr {$drop + 1.0}] $boost_high
    rect metal5 [expr {$drop - 1.0}] $boost_low [expr {$drop + 1.0}] $well_bottom

    lassign [track_edges $sd $net] low high
    set middle [expr {($low + $high) / 2.0}]
    stack {via2 via3 via4} [expr {$x - 1.0}] $low [expr {$x + 1.0}] $high
    stack {metal5 metal6} [expr {$x - 1.5}] [expr {$middle - 1.5}] [expr {$x + 1.5}] [expr {$middle + 1.5}]
    rect via5 [expr {$x - 1.1}] [expr {$middle - 1.1}] [expr {$x + 1.1}] [expr {$middle + 1.1}]
    rect metal6 [expr {$x - 1.0}] $middle [expr {$x + 1.0}] $well_centre
}

# ports on metal, in the schematic's order
set index 0
foreach port $ports {
    switch $port {
        VDDA - VSS {set spot [list $row_left [lindex $drawn(core) 2] $port]}
        VBOOST {set spot [list [expr {-1.0}] [lindex $drawn(core) 2] $port]}
        PD {set spot [list $row_left [lindex $drawn(core) 3] $port]}
        default {
            set name [lindex [lsearch -inline -glob -index 2 $blocks "IN $port *"] 0]
            set spot [list [lindex [dict get [lindex $drawn($name) 5] $port] 0] [lindex $drawn($name) 3] $port]
        }
    }
    lassign $spot x places net
    set y [lindex [dict get $places $net] 0]
    box values [um $x]um [um $y]um [um $x]um [um $y]um
    label $port c metal2
    port make [incr index]
}

select top cell
puts "doubler [box values]"
writeall force
gds write doubler.gds
quit -noprompt
