# Placement and wiring procedures shared by the integrator layouts

namespace eval lay {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable grid 0.005
    variable pitch 0.6           ;# Metal3 track and Metal4 column pitch
    variable devices [dict create]
    variable drawn [dict create]
    variable rows {}
    variable row ""
    variable cell ""
    variable top ""
    variable prefix ""
}

# Netlist

proc lay::spice_um {value} {
    set v [string tolower $value]
    foreach {suffix factor} {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {[regexp "^(\[-+0-9.e\]+)${suffix}\$" $v -> number]} {
            return [expr {$number * $factor * 1e6}]
        }
    }
    return [expr {$v * 1e6}]
}

proc lay::read_netlist {path top} {
    variable devices
    variable subckt_ports
    variable subckt_lines
    array unset subckt_ports
    array unset subckt_lines

    set handle [::open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text { } text

    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(\*\*)?\.subckt\s+(\S+)\s*(.*)$} $line -> _ name ports]} {
            set current $name
            set subckt_ports($name) $ports
            set subckt_lines($name) {}
            continue
        }
        if {[regexp -nocase {^(\*\*)?\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || $line eq "" || [string index $line 0] in {* .}} continue
        lappend subckt_lines($current) $line
    }
    if {![info exists subckt_lines($top)]} {
        error "no subcircuit $top in $path"
    }
    set devices [dict create]
    flatten $top "" [dict create]
    return $subckt_ports($top)
}

# Instances of our own subcircuits are flattened with a prefix, XCM -> CM.MR
proc lay::flatten {name prefix netmap} {
    variable devices
    variable subckt_ports
    variable subckt_lines

    foreach line $subckt_lines($name) {
        set tokens [regexp -all -inline {\S+} $line]
        set element [regsub {^[Xx]} [lindex $tokens 0] {}]
        set params [dict create]
        set rest {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] >= 0} {
                lassign [split $token =] key value
                dict set params [string tolower $key] $value
            } else {
                lappend rest $token
            }
        }
        set model [lindex $rest end]
        set nets {}
        foreach net [lrange $rest 0 end-1] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets "$prefix$net"
            }
        }
        if {[info exists subckt_lines($model)]} {
            set inner [dict create]
            foreach port $subckt_ports($model) net $nets {
                dict set inner $port $net
            }
            flatten $model "$prefix$element." $inner
            continue
        }
        set record [dict create model $model nets $nets]
        foreach key {w l} {
            if {[dict exists $params $key]} {
                dict set record $key [spice_um [dict get $params $key]]
            }
        }
        dict set record ng 1
        if {[dict exists $params ng]} {
            dict set record ng [dict get $params ng]
        }
        if {[dict exists $params m] && [dict get $params m] != 1} {
            error "$prefix$element: m = [dict get $params m] is not drawn"
        }
        dict set devices "$prefix$element" $record
    }
}

proc lay::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "device $name is not in the schematic"
    }
    return [dict get $devices $name]
}

proc lay::net {name pin} {
    set record [device $name]
    set index [dict get {d 0 g 1 s 2 b 3 p 0 n 1 top 0 bottom 1} $pin]
    return [lindex [dict get $record nets] $index]
}

proc lay::mark {name} {
    variable drawn
    device $name
    if {[dict exists $drawn $name]} {
        error "device $name is drawn twice"
    }
    dict set drawn $name 1
}

# Geometry

proc lay::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc lay::cut {type x y {w 0.2} {h 0.2}} {
    rect $type [- $x [/ $w 2.0]] [- $y [/ $h 2.0]] [+ $x [/ $w 2.0]] [+ $y [/ $h 2.0]]
}

proc lay::edit {name} {
    variable cell
    load $name -silent
    box values 0 0 0 0
    set cell $name
}

# A kit device with its abutment box at (x, y), and its port labels in
# the coordinates of the current cell
proc lay::generate {kind instance x y params} {
    variable cell
    variable prefix
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind $instance {*}$params
    set child [instance list celldef $instance]
    select cell $instance
    set bbox [box values]
    select clear

    load $child
    box values 0 0 0 0
    select top cell
    set own [box values]
    select clear
    set labels [dict create]
    set port [port first]
    while {$port != -1} {
        set name [port $port name]
        findlabel $name
        lassign [box values] lx ly
        dict set labels $name [list $lx $ly]
        set port [port $port next]
    }
    load $cell
    box values 0 0 0 0

    set dx [- [lindex $bbox 0] [lindex $own 0]]
    set dy [- [lindex $bbox 1] [lindex $own 1]]
    dict for {name point} $labels {
        lassign $point lx ly
        dict set labels $name [list [+ $lx $dx] [+ $ly $dy]]
    }
    cellname rename $child "${prefix}_$instance"
    return [dict create bbox $bbox labels $labels]
}

# Rows: each row is its own cell, holding groups of devices side by side,
# each group inside its own tie ring.  Pins are collected in row coordinates.

proc lay::row_begin {name args} {
    variable row
    variable prefix
    set row [dict create name "${prefix}_$name" x 0.0 pins {} groups [dict create] \
        center "" gap 1.2]
    foreach {key value} $args {
        dict set row [string trimleft $key -] $value
    }
    edit [dict get $row name]
}

proc lay::row_end {} {
    variable row
    variable rows
    variable top
    select top cell
    dict set row bbox [box values]
    lappend rows $row
    set row ""
    edit $top
}

proc lay::pin {net side x y {kind m2}} {
    variable row
    dict lappend row pins [list $net $side [snap $x] [snap $y] $kind]
}

proc lay::skip {margin} {
    variable row
    dict set row x [+ [dict get $row x] $margin 0.5]
}

proc lay::advance {bbox name} {
    variable row
    dict set row groups $name $bbox
    dict set row x [+ [lindex $bbox 2] [dict get $row gap]]
}

proc lay::union {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        set x1 [min $x1 [lindex $b 0]]
        set y1 [min $y1 [lindex $b 1]]
        set x2 [max $x2 [lindex $b 2]]
        set y2 [max $y2 [lindex $b 3]]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Tie ring around a group: P+ in the substrate for VSS, N+ in an NWell for VDD.
# The ring keeps 0.7 um to the devices, so the P+ implant of the ring stays
# 0.3 um from the NMOS gates (pSD.j) and the PMOS keep their own pSD (pSD.i).
proc lay::ring {bbox well net {margin 0.7}} {
    lassign $bbox x1 y1 x2 y2
    set x1 [snap [- $x1 $margin]]
    set y1 [snap [- $y1 $margin]]
    set x2 [snap [+ $x2 $margin]]
    set y2 [snap [+ $y2 $margin]]
    set gw [snap [- $x2 $x1]]
    set gh [snap [- $y2 $y1]]
    if {round($gw / 0.01) * 0.01 != $gw} {set x2 [snap [+ $x2 0.005]]; set gw [snap [- $x2 $x1]]}
    if {round($gh / 0.01) * 0.01 != $gh} {set y2 [snap [+ $y2 0.005]]; set gh [snap [- $y2 $y1]]}
    set cx [snap [/ [+ $x1 $x2] 2.0]]
    set cy [snap [/ [+ $y1 $y2] 2.0]]
    if {$well eq "nwell"} {
        set rules {plus_diff_type nsd plus_contact_type nsc sub_type nwell
                   guard_sub_type nwell guard_sub_surround 0.31 full_metal 1}
        rect nwell [- $x1 0.46] [- $y1 0.46] [+ $x2 0.46] [+ $y2 0.46]
    } else {
        set rules {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1}
    }
    box values ${cx}um ${cy}um ${cx}um ${cy}um
    sg13g2::guard_ring $gw $gh [dict merge $sg13g2::ruleset $rules]

    # Ties at the two lower corners
    foreach x [list $x1 $x2] {
        rect m1 [- $x 0.15] [- $y1 0.15] [+ $x 0.15] [+ $y1 0.15]
        cut v1 $x $y1
        pin $net dn $x $y1 m1
    }
    return [list [- $x1 0.5] [- $y1 0.5] [+ $x2 0.5] [+ $y2 0.5]]
}

# One kit MOS with nf fingers of the same size; contacts and gates get the
# nets given, left to right.  Gate contacts carry Metal1 only: the kit's gate
# via sits 0.12 um from the drain strap on short devices (M2.b), so the via
# is moved up by 0.3 um here.
proc lay::mos {model instance w l nf contacts gates} {
    variable row
    if {[llength $contacts] != $nf + 1 || [llength $gates] != $nf} {
        error "$instance: [llength $contacts] contacts and [llength $gates] gates for $nf fingers"
    }
    set kind [expr {$model eq "sg13_lv_pmos" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set params [list w [snap $w] l [snap $l] nf $nf m 1 guard 0 topc 1 botc 0 \
        conn_gates 0 viagate 0 viasrc 100 viadrn 100 doports 1]
    set made [generate $kind $instance [dict get $row x] 0 $params]
    set labels [dict get $made labels]

    set pitch [+ $l 0.38]
    if {$nf == 1} {
        lassign [dict get $labels D] x0 ysd
        lassign [dict get $labels G] xg yg
    } else {
        lassign [dict get $labels D0] x0 ysd
        lassign [dict get $labels G0] xg yg
    }
    if {abs($xg - $x0 - $pitch / 2.0) > 0.011} {
        error "$instance: gate at $xg, contact at $x0, pitch $pitch"
    }
    for {set k 0} {$k <= $nf} {incr k} {
        pin [lindex $contacts $k] dn [+ $x0 [* $k $pitch]] $ysd
    }
    for {set k 0} {$k < $nf} {incr k} {
        set x [+ $xg [* $k $pitch]]
        rect m1 [- $x 0.15] $yg [+ $x 0.15] [+ $yg 0.45]
        cut v1 $x [+ $yg 0.3]
        pin [lindex $gates $k] up $x [+ $yg 0.3] m1
    }
    dict set row x [+ [lindex [dict get $made bbox] 2] 0.6]
    return [dict get $made bbox]
}

proc lay::well_of {name} {
    return [expr {[dict get [device $name] model] eq "sg13_lv_pmos" ? "nwell" : "psub"}]
}

proc lay::supply_of {name} {
    return [net $name b]
}

proc lay::finger {name} {
    set record [device $name]
    return [list [dict get $record model] [/ [dict get $record w] [dict get $record ng]] \
        [dict get $record l] [dict get $record ng]]
}

# Groups

# One device alone with the kit's own fingers
proc lay::single {name} {
    variable row
    mark $name
    lassign [finger $name] model w l ng
    skip 0.7
    set contacts {}
    for {set i 0} {$i <= $ng} {incr i} {
        lappend contacts [net $name [expr {$i % 2 ? "d" : "s"}]]
    }
    set box [mos $model "${name}_0" $w $l $ng $contacts [lrepeat $ng [net $name g]]]
    advance [ring $box [well_of $name] [supply_of $name]] $name
}

# Separate devices side by side in one ring, in the order given
proc lay::chain {names} {
    variable row
    skip 0.7
    set boxes {}
    foreach name $names {
        mark $name
        lassign [finger $name] model w l ng
        set contacts {}
        for {set i 0} {$i <= $ng} {incr i} {
            lappend contacts [net $name [expr {$i % 2 ? "d" : "s"}]]
        }
        lappend boxes [mos $model "${name}_0" $w $l $ng $contacts [lrepeat $ng [net $name g]]]
    }
    set first [lindex $names 0]
    set bbox [ring [union $boxes] [well_of $first] [supply_of $first]]
    advance $bbox [join $names _]
}

# Order of 2n units of a pair, A and B: mirrored halves, so that both
# centroids fall on the middle.  An odd n cannot be balanced in one row; its
# odd pair goes in the middle, one unit pitch apart.
proc lay::pattern {n} {
    set even [expr {$n - $n % 2}]
    set half {}
    for {set i 0} {$i < $even} {incr i} {
        lappend half [expr {$i % 2 ? "B" : "A"}]
    }
    set middle [expr {$n % 2 ? {A B} : {}}]
    return [concat $half $middle [lreverse $half]]
}

# Marks two devices as placed and returns their model, w, l and finger
# count, which must be the same for both
proc lay::matched {a b} {
    mark $a
    mark $b
    set size [finger $a]
    if {[finger $b] ne $size} {
        error "$a and $b differ in size"
    }
    return $size
}

# load_xc (the diode pair and the cross-coupled pair, each in one diffusion)
# and the replica of its diode in cm_loop, the same in both integrators
proc lay::load_rows {} {
    row_begin load_diode
    interdigit L.M5 L.M8
    row_end
    row_begin load_cross
    interdigit L.M6 L.M7
    row_end
    row_begin replica
    single CM.MR
    row_end
}

# Common-centroid pair of separate units of two fingers (source, drain,
# source), or of one where the count asks for it, with a dummy unit tied to
# the supply at each end
proc lay::centroid {a b} {
    variable row
    lassign [matched $a $b] model w l ng
    set unit [expr {$ng % 4 == 0 ? 2 : 1}]
    set n [/ $ng $unit]
    set supply [supply_of $a]
    skip 0.7
    set order [concat D [pattern $n] D]
    set boxes {}
    set k 0
    foreach unit_of $order {
        switch $unit_of {
            A {set name $a}
            B {set name $b}
            D {set name ""}
        }
        if {$name eq ""} {
            set contacts [lrepeat [+ $unit 1] $supply]
            set gates [lrepeat $unit $supply]
            set instance "${a}_dummy$k"
        } elseif {$unit == 2} {
            set contacts [list [net $name s] [net $name d] [net $name s]]
            set gates [lrepeat 2 [net $name g]]
            set instance "${name}_$k"
        } else {
            set contacts [list [net $name s] [net $name d]]
            set gates [list [net $name g]]
            set instance "${name}_$k"
        }
        lappend boxes [mos $model $instance $w $l $unit $contacts $gates]
        incr k
    }
    set bbox [ring [union $boxes] [well_of $a] $supply]
    advance $bbox "${a}_$b"
}

# Interdigitated devices with a common source in one diffusion: units of
# two fingers around their drain, dummies at both ends with every terminal
# on the source.  Devices of one finger share the source between them
# instead (drain, A, source, B, drain).
proc lay::interdigit {a b} {
    variable row
    lassign [matched $a $b] model w l ng
    set source [net $a s]
    if {[net $b s] ne $source} {
        error "$a and $b have no common source"
    }
    set supply [supply_of $a]
    skip 0.7
    if {$ng == 1} {
        set contacts [list [net $a d] $source [net $b d]]
        set gates [list [net $a g] [net $b g]]
        set bbox [mos $model "${a}_$b" $w $l 2 $contacts $gates]
        advance [ring $bbox [well_of $a] $supply] "${a}_$b"
        return
    }
    # an odd finger of each device goes to its end, drain outwards, and
    # leaves no room for a dummy there
    set odd [expr {$ng % 2}]
    set dummies [expr {!$odd}]
    if {$odd} {
        set contacts [list [net $a d] $source]
        set gates [list [net $a g]]
    } else {
        set contacts [list $source]
        set gates {}
    }
    if {$dummies} {
        lappend contacts $source
        lappend gates $source
    }
    foreach unit_of [pattern [/ [- $ng $odd] 2]] {
        set name [expr {$unit_of eq "A" ? $a : $b}]
        lappend contacts [net $name d] $source
        lappend gates [net $name g] [net $name g]
    }
    if {$dummies} {
        lappend contacts $source
        lappend gates $source
    }
    if {$odd} {
        lappend contacts [net $b d]
        lappend gates [net $b g]
    }
    set nf [llength $gates]
    set bbox [mos $model "${a}_$b" $w $l $nf $contacts $gates]
    advance [ring $bbox [well_of $a] $supply] "${a}_$b"
}

# Resistors as straight rppd bars, joined in series.  The bars of a pair
# are interleaved in one kit array; outer resistors are split in halves on
# both sides of it, innermost first, so that their ends lie symmetric.
# Each resistor runs left to right from the bottom of its first bar.
proc lay::resistors {names {outer {}} {bar 24.0}} {
    variable row
    set segments [dict create]
    set lengths [dict create]
    set width ""
    foreach name [concat $names $outer] {
        mark $name
        set record [device $name]
        if {$width eq ""} {set width [dict get $record w]}
        if {[dict get $record w] != $width} {error "$name: widths differ"}
        set n [max 2 [expr {int(round([dict get $record l] / $bar))}]]
        if {$n % 2} {incr n}
        dict set segments $name $n
        dict set lengths $name [snap [/ [dict get $record l] $n]]
    }
    if {[llength $names] == 1} {
        set order [lrepeat [dict get $segments $names] $names]
    } elseif {[llength $names] == 2} {
        lassign $names a b
        if {[dict get $segments $a] != [dict get $segments $b] ||
            [dict get $lengths $a] != [dict get $lengths $b]} {
            error "$a and $b differ in length"
        }
        set order [lmap letter [pattern [dict get $segments $a]] {expr {$letter eq "A" ? $a : $b}}]
    } else {
        error "resistors: one or two names inside"
    }
    foreach name $outer {
        set half [lrepeat [/ [dict get $segments $name] 2] $name]
        set order [concat $half $order $half]
    }

    # one kit array for each run of bars of one length
    skip 0.7
    set blocks {}
    foreach name $order {
        if {[llength $blocks] && [dict get $lengths [lindex $blocks end 0]] == [dict get $lengths $name]} {
            lset blocks end 1 [+ [lindex $blocks end 1] 1]
        } else {
            lappend blocks [list $name 1]
        }
    }
    set ends {}
    set boxes {}
    set k 0
    foreach block $blocks {
        lassign $block name nx
        set params [list w [snap $width] l [dict get $lengths $name] m 1 nx $nx bar 0 guard 0 vias 1 doports 1]
        set made [generate rppd "[join [concat $names $outer] _]_bars$k" [dict get $row x] 0 $params]
        set labels [dict get $made labels]
        for {set i 0} {$i < $nx} {incr i} {
            set suffix [expr {$nx == 1 ? "" : "_$i"}]
            lassign [dict get $labels R1$suffix] xa ya
            lassign [dict get $labels R2$suffix] xb yb
            lappend ends [list $xa [max $ya $yb] [min $ya $yb] $k]
        }
        lappend boxes [dict get $made bbox]
        dict set row x [+ [lindex [dict get $made bbox] 2] 0.6]
        incr k
    }

    foreach name [concat $names $outer] {
        set bars [lsearch -all -exact $order $name]
        set n [llength $bars]
        set pins [list [net $name p]]
        for {set j 1} {$j < $n} {incr j} {lappend pins "$name.$j"}
        lappend pins [net $name n]
        # end j of the chain: bottom of its first bar, then top and bottom in turn
        for {set j 0} {$j <= $n} {incr j} {
            set net [lindex $pins $j]
            set side [expr {$j % 2 ? "top" : "bottom"}]
            set members {}
            if {$j > 0} {lappend members [lindex $bars [- $j 1]]}
            if {$j < $n} {lappend members [lindex $bars $j]}
            if {[llength $members] == 2} {
                lassign $members first second
                lassign [lindex $ends $first] x1 yt1 yb1 k1
                lassign [lindex $ends $second] x2 yt2 yb2 k2
                if {$second - $first == 1 && $k1 == $k2} {
                    # neighbours in one array: strap on Metal1
                    set y [expr {$side eq "top" ? $yt1 : $yb1}]
                    rect m1 $x1 [- $y 0.145] $x2 [+ $y 0.145]
                    continue
                }
            }
            foreach member $members {
                lassign [lindex $ends $member] x yt yb
                if {$side eq "top"} {
                    pin $net up $x $yt
                } else {
                    pin $net dn $x $yb
                }
            }
        }
    }
    set bbox [ring [union $boxes] psub [net [lindex $names 0] b]]
    advance $bbox [join [concat $names $outer] _]
}

# MIM capacitor; its plates reach the Metal4 columns below it: the bottom
# plate (Metal5) through Via4, the top plate (TopMetal1) through a tab down
# past the bottom plate to a Metal5 island.  Mirrored halves swap the sides.
# One MIM may hold at most 5625 um2 (MIM.g), so a larger one is cut along
# its length into pieces whose bottom plates abut and whose top plates are
# joined on TopMetal1; LVS adds up their areas.
proc lay::capacitor {name {mirror 0}} {
    variable row
    mark $name
    set record [device $name]
    set w [dict get $record w]
    set l [dict get $record l]
    set pieces [expr {int(ceil($w * $l / 5600.0))}]
    set length [snap [/ $l $pieces]]

    # the kit's generator stops at 30 um, which is its own default, not a rule
    set params [list w [snap $w] l $length m 1 nx 1 ny 1 wmax 200 lmax 200 doports 1]
    set x [dict get $row x]
    set boxes {}
    for {set k 0} {$k < $pieces} {incr k} {
        set y [+ 4.0 [* $k [+ $length 1.2]]]
        set made [generate cap_cmim "${name}_$k" $x $y $params]
        lappend boxes [dict get $made bbox]
        if {$k > 0} {
            lassign [lindex $boxes end-1] px1 py1 px2 py2
            lassign [lindex $boxes end] nx1 ny1 nx2 ny2
            rect m6 [+ $px1 0.8] [- $py2 1.0] [- $px2 0.8] [+ $ny1 1.0]
        }
    }
    lassign [union $boxes] x1 y1 x2 y2
    set cx [/ [+ $x1 $x2] 2.0]
    set sign [expr {$mirror ? -1 : 1}]
    set column [column_near [+ $cx [* $sign -0.25 $w]]]
    set tab [column_near [+ $cx [* $sign 0.25 $w]]]

    # bottom plate
    cut v4 $column [+ $y1 0.6]
    rect m4 [- $column 0.15] [- $y1 1.0] [+ $column 0.15] [+ $y1 0.75]
    pin [net $name bottom] m4 $column [- $y1 1.0] m4

    # top plate tab
    set top_y [+ $y1 0.8]
    rect m6 [- $tab 1.0] [- $y1 3.5] [+ $tab 1.0] [+ $top_y 1.0]
    cut v5 $tab [- $y1 2.6] 1.0 1.0
    rect m5 [- $tab 0.6] [- $y1 3.2] [+ $tab 0.6] [- $y1 2.0]
    cut v4 $tab [- $y1 3.0]
    rect m4 [- $tab 0.15] [- $y1 4.0] [+ $tab 0.15] [- $y1 2.85]
    pin [net $name top] m4 $tab [- $y1 4.0] m4
    advance [list $x1 [- $y1 4.0] $x2 $y2] $name
}

proc lay::column_near {x} {
    variable pitch
    return [snap [* [round [/ $x $pitch]] $pitch]]
}

# Top cell

proc lay::begin {name netlist tag} {
    variable top
    variable prefix
    variable rows
    variable drawn
    drc off
    random seed 1
    set top $name
    set prefix $tag
    set rows {}
    set drawn [dict create]
    set ports [read_netlist $netlist $name]
    edit $top
    return $ports
}

# Rows are stacked bottom to top.  Below each row runs a channel of Metal3
# tracks for its source and drain pins, above it one for its gate pins and
# resistor tops; every pin reaches its net's track on a Metal2 stub.  Nets
# that need more than one channel join on Metal4 columns.
proc lay::build {} {
    variable rows
    variable pitch
    variable tracks
    variable stubs

    set tracks [dict create]
    set stubs {}
    set m4pins {}
    set y 0.0
    set index 0
    foreach record $rows {
        lassign [dict get $record bbox] bx1 by1 bx2 by2
        set center [dict get $record center]
        if {$center ne ""} {
            lassign [dict get $record groups $center] gx1 gy1 gx2 gy2
            set cx [/ [+ $gx1 $gx2] 2.0]
        } else {
            set cx [/ [+ $bx1 $bx2] 2.0]
        }
        set ox [snap [* -1 [round [/ $cx $pitch]] $pitch]]

        set below {}
        set above {}
        foreach pin [dict get $record pins] {
            lassign $pin net side
            if {$side eq "dn" && $net ni $below} {lappend below $net}
            if {$side eq "up" && $net ni $above} {lappend above $net}
        }

        if {[llength $below]} {
            set y [+ $y 0.3]
            foreach net [lreverse $below] {
                dict set tracks "$index,dn,$net" [list [snap [+ $y 0.15]] {}]
                set y [+ $y $pitch]
            }
            set y [+ $y 0.3]
        }
        set oy [snap [- $y $by1]]
        set y [+ $oy $by2 0.6]
        if {[llength $above]} {
            foreach net $above {
                dict set tracks "$index,up,$net" [list [snap [+ $y 0.15]] {}]
                set y [+ $y $pitch]
            }
            set y [+ $y 0.6]
        }

        box values 0 0 0 0
        getcell [dict get $record name] child 0 0 parent ${ox}um ${oy}um
        foreach pin [dict get $record pins] {
            lassign $pin net side x py kind
            set x [snap [+ $x $ox]]
            set py [snap [+ $py $oy]]
            if {$side eq "m4"} {
                lappend m4pins [list $net $x $py]
            } else {
                lappend stubs [list $net "$index,$side,$net" $x $py $kind $side]
            }
        }
        incr index
    }

    # stubs
    foreach stub $stubs {
        lassign $stub net key x py kind side
        lassign [dict get $tracks $key] ty xs
        dict set tracks $key [list $ty [concat $xs $x]]
        if {$side eq "dn"} {
            set y1 [- $ty 0.15]
            set y2 [expr {$kind eq "m1" ? $py + 0.15 : $py}]
        } else {
            set y1 [expr {$kind eq "m1" ? $py - 0.15 : $py}]
            set y2 [+ $ty 0.15]
        }
        rect m2 [- $x 0.1] $y1 [+ $x 0.1] $y2
        cut v2 $x $ty
    }

    # Metal4 columns: those of the capacitor plates first, then one for each
    # net that spans several channels
    variable occupied [dict create]
    set columns [dict create]
    foreach pin $m4pins {
        lassign $pin net x py
        set ys [net_tracks $net]
        if {![llength $ys]} {error "net $net reaches a capacitor only"}
        set low [- [min $py {*}$ys] 0.15]
        set high [+ [max $py {*}$ys] 0.15]
        reserve $x [- $low 2.0] [+ $high 2.0]
        dict lappend columns $net [list $x $low $high]
    }
    # the two nets of a differential pair (V2A and V2B, CM.TA and CM.TB)
    # get columns mirrored about the axis
    foreach net [lsort [net_names]] {
        if {[dict exists $columns $net]} continue
        set span [net_span $net]
        if {$span eq ""} continue
        lassign $span low high
        set partner [partner $net]
        set other ""
        if {$partner ne "" && ![dict exists $columns $partner]} {
            set other [net_span $partner]
        }
        if {$other eq ""} {
            set x [free_column [net_center $net] $low $high]
            reserve $x $low $high
            dict lappend columns $net [list $x $low $high]
            continue
        }
        lassign $other plow phigh
        set x [free_pair [net_center $net] $low $high $plow $phigh]
        reserve $x $low $high
        reserve [snap [- $x]] $plow $phigh
        dict lappend columns $net [list $x $low $high]
        dict lappend columns $partner [list [snap [- $x]] $plow $phigh]
    }
    dict for {net list} $columns {
        foreach column $list {
            lassign $column x low high
            rect m4 [- $x 0.15] $low [+ $x 0.15] $high
            dict for {key value} $tracks {
                if {[lindex [split $key ,] 2] ne $net} continue
                lassign $value ty xs
                if {$ty < $low || $ty > $high} continue
                cut v3 $x $ty
                dict set tracks $key [list $ty [concat $xs $x]]
            }
        }
    }
    variable netcolumns $columns

    # tracks
    dict for {key value} $tracks {
        lassign $value ty xs
        set x1 [- [min {*}$xs] 0.2]
        set x2 [+ [max {*}$xs] 0.2]
        if {$x2 - $x1 < 0.6} {set x2 [+ $x1 0.6]}
        rect m3 $x1 [- $ty 0.15] $x2 [+ $ty 0.15]
    }
}

proc lay::net_names {} {
    variable tracks
    set names {}
    foreach key [dict keys $tracks] {
        set net [lindex [split $key ,] 2]
        if {$net ni $names} {lappend names $net}
    }
    return $names
}

proc lay::net_tracks {net} {
    variable tracks
    set ys {}
    dict for {key value} $tracks {
        if {[lindex [split $key ,] 2] eq $net} {lappend ys [lindex $value 0]}
    }
    return $ys
}

proc lay::net_center {net} {
    variable stubs
    set sum 0.0
    set n 0
    foreach stub $stubs {
        if {[lindex $stub 0] eq $net} {
            set sum [+ $sum [lindex $stub 2]]
            incr n
        }
    }
    return [expr {$n ? $sum / $n : 0.0}]
}

# Channels spanned by a net that needs a column, or nothing
proc lay::net_span {net} {
    set ys [net_tracks $net]
    if {[llength $ys] < 2} {return ""}
    return [list [- [min {*}$ys] 0.15] [+ [max {*}$ys] 0.15]]
}

proc lay::partner {net} {
    set last [string index $net end]
    if {$last ni {A B}} {return ""}
    set other "[string range $net 0 end-1][expr {$last eq "A" ? "B" : "A"}]"
    return [expr {$other in [net_names] ? $other : ""}]
}

proc lay::is_free {column low high} {
    variable occupied
    if {![dict exists $occupied $column]} {return 1}
    foreach span [dict get $occupied $column] {
        lassign $span a b
        if {$low < $b + 0.6 && $high > $a - 0.6} {return 0}
    }
    return 1
}

proc lay::free_pair {x low high plow phigh} {
    variable pitch
    set k0 [max 1 [abs [round [/ $x $pitch]]]]
    for {set k $k0} {$k < $k0 + 2000} {incr k} {
        foreach column [list [snap [* -$k $pitch]] [snap [* $k $pitch]]] {
            if {[is_free $column $low $high] && [is_free [snap [- $column]] $plow $phigh]} {
                return $column
            }
        }
    }
    error "no free pair of Metal4 columns near $x"
}

proc lay::reserve {x low high} {
    variable occupied
    dict lappend occupied [snap $x] [list $low $high]
}

proc lay::free_column {x low high} {
    variable pitch
    set k0 [round [/ $x $pitch]]
    for {set d 0} {$d < 2000} {incr d} {
        foreach k [list [+ $k0 $d] [- $k0 $d]] {
            set column [snap [* $k $pitch]]
            if {[is_free $column $low $high]} {return $column}
        }
    }
    error "no free Metal4 column near $x"
}

# Labels of ports and probed nets, on their Metal4 column or else on a track
proc lay::labels {ports probes} {
    variable tracks
    variable netcolumns
    foreach net [concat $ports $probes] {
        if {[dict exists $netcolumns $net]} {
            lassign [lindex [dict get $netcolumns $net] 0] x low high
            set y [snap [/ [+ $low $high] 2.0]]
            box values [snap [- $x 0.1]]um [snap [- $y 0.1]]um [snap [+ $x 0.1]]um [snap [+ $y 0.1]]um
            label $net c m4
        } else {
            set found ""
            dict for {key value} $tracks {
                if {[lindex [split $key ,] 2] eq $net} {set found $value; break}
            }
            if {$found eq ""} {error "net $net has no metal to label"}
            lassign $found ty xs
            set x [min {*}$xs]
            box values [snap [- $x 0.1]]um [snap [- $ty 0.1]]um [snap [+ $x 0.1]]um [snap [+ $ty 0.1]]um
            label $net c m3
        }
        if {$net in $ports} {
            select area label
            port make
            select clear
        }
    }
}

proc lay::finish {gds ports probes} {
    variable devices
    variable drawn
    variable top
    variable rows
    set missing {}
    foreach name [dict keys $devices] {
        if {![dict exists $drawn $name]} {lappend missing $name}
    }

    # Devices that no row names yet get a row of their own at the bottom,
    # so that a schematic with a new device still matches
    if {[llength $missing]} {
        puts "WARNING: spare row for [join $missing {, }]"
        set others $rows
        set rows {}
        row_begin spare
        foreach name $missing {
            switch [dict get [device $name] model] {
                rppd {resistors $name}
                cap_cmim {capacitor $name}
                default {single $name}
            }
        }
        row_end
        set rows [concat $rows $others]
    }
    build
    labels $ports $probes
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "LAYOUT $top [format %.2f [- $x2 $x1]] x [format %.2f [- $y2 $y1]] um"
    file mkdir [file dirname $gds]
    gds write $gds
}
