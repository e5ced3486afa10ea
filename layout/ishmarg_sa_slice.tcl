# ishmarg sense slice layout

set cell ishmarg_sa_slice
set outdir [file normalize [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]]

# Device table: type, total w, l, drawn fingers, drain, gate, source
# A capacitor (type c) lists its top plate as drain. MINP and MINN are
# drawn with all their fingers in one strip so that they share one
# centroid. MLNP and MLNN take two wide fingers and MLPP and MLPN one,
# so that each pair fits one row; LVS compares the total width.
set devices {
    MPRE    p 0.6  0.13 1  RBL   PREG  VDD
    MPREF   p 0.6  0.13 1  VREF  PREG  VDD
    MNPASS  n 0.3  0.13 1  RBL   TAP   INP
    MPPASS  p 0.6  0.13 1  INP   TAPB  RBL
    MNTAP   n 0.3  0.13 1  VREF  TAP   INN
    MPTAP   p 0.6  0.13 1  INN   TAPB  VREF
    CINP    c 4.5  3    1  INP   -     VSS
    CINN    c 4.5  3    1  INN   -     VSS
    MINP    n 20   0.3  8  XP    INP   TAIL
    MINN    n 20   0.3  8  XN    INN   TAIL
    MLNP    n 4    0.3  2  OUTN  OUTP  XP
    MLNN    n 4    0.3  2  OUTP  OUTN  XN
    MLPP    p 2    0.2  1  OUTN  OUTP  VDD
    MLPN    p 2    0.2  1  OUTP  OUTN  VDD
    MTAIL   n 3.6  0.13 2  TAIL  SE    TAILM
    MTAILB  n 3.6  0.13 2  TAILM TAPB  VSS
    MRON    p 0.15 0.13 1  OUTN  SE    VDD
    MROP    p 0.15 0.13 1  OUTP  SE    VDD
    MRXP    p 0.15 0.13 1  XP    SE    VDD
    MRXN    p 0.15 0.13 1  XN    SE    VDD
    MDONE1  n 0.5  0.13 1  DONE  OUTP  DONEM
    MDONE2  n 0.5  0.13 1  DONEM OUTN  VSS
    MBN1P   p 1.5  0.13 1  DN    OUTN  VDD
    MBN1N   n 0.45 0.13 1  DN    OUTN  VSS
    MBP1P   p 1.5  0.13 1  DP    OUTP  VDD
    MBP1N   n 0.45 0.13 1  DP    OUTP  VSS
    MDBP    p 0.3  0.13 1  DNB   DN    VDD
    MDBN    n 2    0.13 2  DNB   DN    VSS
    MQP     p 3    0.13 3  Q     DNB   VDD
    MQN     n 1    0.13 1  Q     DP    VSS
    MKP1    p 0.3  0.13 1  QK    Q     VDD
    MKN1    n 0.3  0.13 1  QK    Q     VSS
    MKP2    p 0.15 0.5  1  Q     QK    VDD
    MKN2    n 0.15 0.5  1  Q     QK    VSS
}

# Rows, bottom to top: name, type and diffusion strips {devices x flip}
# A strip names devices whose fingers share one diffusion; a device named
# once takes all its fingers. x is the left diffusion edge, + packs the
# strip after the previous one, C centres it on the slice's axis, =NAME
# mirrors the strip of NAME about that axis, and flip starts from the
# first device's source. Gates leave upward to the channel above the row,
# drains and sources downward to the channel below it or to the row's rail.
set rows {
    BOTTOM  n  {}
    KEEPN   n  {{MKN1 0.55 0} {MKN2 + 1} {MDBN + 1} {MQN + 0}}
    QP      p  {{MKP2 0.55 0} {{MKP1 MDBP} + 0} {MQP + 1}}
    DRIVEN  n  {{MBN1N 0.55 0} {{MDONE1 MDONE2} C 0} {MBP1N =MBN1N 1}}
    DRIVEP  p  {{MLPP 0.55 0} {MBN1P + 0} {MBP1P =MBN1P 1} {MLPN =MLPP 1}}
    LATCHN  n  {{MLNP 0.80 1} {MLNN =MLNP 1}}
    RESETP  p  {{{MRON MRXP} 0.55 0} {{MRXN MROP} =MRON 0}}
    PAIR    n  {}
    PASSN   n  {{MNPASS 0.55 1} {{MTAILB MTAIL MTAIL MTAILB} C 1} {MNTAP =MNPASS 0}}
    PASSP   p  {{MPPASS 0.55 0} {MPRE + 0} {MPREF =MPRE 1} {MPTAP =MPPASS 1}}
    TOP     n  {}
}

# Channel above each row: tracks bottom to top, nets sharing a track
# VDD and VSS tracks are shields; they cross the whole width and join the
# supply risers at the slice's edges.
set channels {
    BOTTOM  {{Q} {QK DNB}}
    KEEPN   {{DN DP} {Q} {QK DNB}}
    QP      {{Q} {QK DNB} {DN DP} {DONE}}
    DRIVEN  {{OUTP} {OUTN} {DN DP}}
    DRIVEP  {{OUTP} {OUTN} {XP XN}}
    LATCHN  {{OUTN} {OUTP} {XP XN}}
    RESETP  {{SE}}
    PAIR    {{INP TAIL INN} {RBL TAILM VREF}}
    PASSN   {{SE} {TAPB} {TAP} {VSS} {INP INN} {RBL VREF}}
    PASSP   {{TAPB} {PREG} {VDD} {VREF}}
    TOP     {}
}

# Lines that cross the whole width, with the row whose channel carries
# them, and the supply risers' x
set lines {DONE QP SE RESETP TAP PASSN TAPB PASSP PREG PASSP VREF PASSP}
set supplies {VSS 0.25 VDD 5.75}

# Vertical Metal4 joins between the tracks of one net: net, x and
# optionally the first and last row whose channel it joins
set risers {
    {Q     3.00 BOTTOM QP}
    {QK    1.15 BOTTOM QP}
    {DNB   4.40 BOTTOM QP}
    {DN    0.70 KEEPN DRIVEN}
    {DP    5.30 KEEPN DRIVEN}
    {OUTN  1.60 DRIVEN LATCHN}
    {OUTP  4.40 DRIVEN LATCHN}
    {XP    1.15 DRIVEP LATCHN}
    {XN    4.85 DRIVEP LATCHN}
    {SE    3.00 RESETP PASSN}
    {INP   0.70}
    {INN   5.30}
    {RBL   1.60 PAIR PASSP}
    {VREF  4.40 PAIR PASSP}
    {TAPB  2.50 PASSN PASSP}
    {TAPB  3.50 PASSN PASSP}
    {VSS   1.15 PASSN PASSN}
    {VSS   4.85 PASSN PASSN}
    {VSS   2.05 PASSN PASSN}
    {VSS   3.95 PASSN PASSN}
}

set ports {RBL VREF TAP TAPB SE PREG DONE Q VDD VSS}

# Drawing helpers
proc um {v} { return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]] }

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}

# Metal pads of a via grow along the wire on each side
proc via {kind x y {lower_dir v} {upper_dir h}} {
    set layers {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    lassign [dict get $layers $kind] lower upper
    foreach {layer dir} [list $lower $lower_dir $upper $upper_dir] {
        if {$dir eq "v"} {
            paint_rect $layer [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}]
        } else {
            paint_rect $layer [expr {$x-0.15}] [expr {$y-0.105}] [expr {$x+0.15}] [expr {$y+0.105}]
        }
    }
    paint_rect $kind [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

proc label_at {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name FreeSans 0.2um 0 0 0 c $layer
}

proc riser_x {net} {
    global risers
    foreach riser $risers {
        if {[lindex $riser 0] eq $net} { return [lindex $riser 1] }
    }
    error "net $net has no riser"
}

# Start the cell
drc off
load $cell -force
snap internal
box values 0 0 0 0

set width 6.0
set rail_half 0.18
set track_pitch 0.43
set row_gap 0.18
set device_info {}
set stubs_up {}
set stubs_down {}
set strip_left {}

# Look up one column of the device table
proc device_field {name field} {
    global devices
    set index [lsearch -exact $devices $name]
    if {$index < 0} { error "device $name is not in the table" }
    set column [lsearch -exact {type w l nf drain gate source} $field]
    return [lindex $devices [expr {$index + 1 + $column}]]
}

# Fingers of a diffusion strip: a device named once takes all its
# fingers, one named more than once takes one finger each time
proc strip_fingers {strip} {
    set fingers {}
    foreach name $strip {
        set count [llength [lsearch -all -exact $strip $name]]
        if {$count == 1} {
            for {set i 0} {$i < [device_field $name nf]} {incr i} { lappend fingers $name }
        } else {
            lappend fingers $name
        }
    }
    return $fingers
}

# Diffusion width of a strip as the kit's generator draws it
# Fingers narrower than a contact get wider diffusion at the contacts
proc strip_width {strip} {
    set name [lindex $strip 0]
    set l [device_field $name l]
    set extra [expr {[device_field $name w] / [device_field $name nf] < 0.3 ? 0.06 : 0.0}]
    return [expr {[llength [strip_fingers $strip]] * ($l + 0.38) + 0.30 + $extra}]
}

# Nets of the contacts along a strip, left to right; flip starts from
# the other terminal of the first finger
proc strip_nets {fingers flip} {
    set first [lindex $fingers 0]
    set ends [list [device_field $first drain] [device_field $first source]]
    if {$flip} { set ends [lreverse $ends] }
    set nets [list [lindex $ends 0]]
    foreach name $fingers {
        set drain [device_field $name drain]
        set source [device_field $name source]
        set last [lindex $nets end]
        if {$last eq $drain} {
            lappend nets $source
        } elseif {$last eq $source} {
            lappend nets $drain
        } else {
            error "strip $fingers cannot continue from $last through $name"
        }
    }
    return $nets
}

# Place one diffusion strip with its lower left diffusion corner at x
proc place_strip {strip x y flip} {
    global device_info
    set fingers [strip_fingers $strip]
    set name [lindex $strip 0]
    set type [device_field $name type]
    set l [device_field $name l]
    set finger [expr {round(double([device_field $name w]) / [device_field $name nf] * 100.0) / 100.0}]
    foreach other $fingers {
        set other_finger [expr {round(double([device_field $other w]) / [device_field $other nf] * 100.0) / 100.0}]
        if {[device_field $other l] != $l || $other_finger != $finger || [device_field $other type] ne $type} {
            error "strip $strip mixes device sizes"
        }
    }
    if {$type eq "p"} { set x [expr {$x - 0.31}] }
    box values [um $x] [um $y] [um $x] [um $y]
    set generator [expr {$type eq "n" ? "sg13g2::sg13_lv_nmos" : "sg13g2::sg13_lv_pmos"}]
    magic::gencell $generator $name w $finger l $l nf [llength $fingers] guard 0 \
        topc 1 botc 0 conn_gates 0 viasrc 0 viadrn 0 viagate 0
    select cell $name
    set bbox [box values]
    select clear
    set gates {}
    foreach other $fingers { lappend gates [device_field $other gate] }
    dict set device_info $name [list $l [llength $fingers] [strip_nets $fingers $flip] $gates]
    return $bbox
}

# Place one NMOS turned a quarter, gates running across, centred in x
proc place_turned {name finger l nf y args} {
    global width
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger l $l nf $nf guard 0 \
        conn_gates 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    rotate 90
    lassign [box values] x0 y0 x1 y1
    set x [expr {$width/2.0 - ($x1-$x0)/2.0}]
    move e [um [expr {$x - $x0}]]
    move n [um [expr {$y - $y0}]]
    set bbox [box values]
    select clear
    return $bbox
}

# Contacts and gate pads of a placed strip, left to right: {x y net}
proc strip_terminals {name} {
    global device_info
    lassign [dict get $device_info $name] l nf nets gates
    set suffix [expr {$nf == 1 ? "" : "0"}]
    findlabel $name/D$suffix
    lassign [box values] x0 y0
    findlabel $name/G$suffix
    lassign [box values] g0 gy
    set contacts {}
    set pads {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend contacts [list [expr {$x0 + $i*($l+0.38)}] $y0 [lindex $nets $i]]
        if {$i < $nf} {
            lappend pads [list [expr {$g0 + $i*($l+0.38)}] $gy [lindex $gates $i]]
        }
    }
    return [list $contacts $pads]
}

# Rows and channels: y of each row's rail, device base and tracks
set y 0.25
set row_base {}
set row_top {}
set track_y {}
set row_type {}
foreach {row type placements} $rows {
    dict set row_type $row $type
    set rail_y $y
    set base [expr {$rail_y + $rail_half + 0.30}]
    dict set row_base $row $base
    set top $base
    if {$row eq "PAIR"} {
        set index [lsearch -exact $devices MINP]
        lassign [lrange $devices [expr {$index+2}] [expr {$index+4}]] w l nf
        set finger [expr {round(double($w) / $nf * 100.0) / 100.0}]
        set bbox [place_turned DUMMYB $finger $l 1 $base topc 1 botc 0]
        set bbox [place_turned PAIR $finger $l [expr {2*$nf}] [expr {[lindex $bbox 3] + 0.22}] topc 1 botc 1]
        set bbox [place_turned DUMMYT $finger $l 1 [expr {[lindex $bbox 3] + 0.22}] topc 1 botc 0]
        set top [lindex $bbox 3]
    }
    set right 0.26
    foreach placement $placements {
        lassign $placement strip x flip
        set strip_w [strip_width $strip]
        if {$x eq "+"} {
            set x [expr {$right + 0.24}]
        } elseif {$x eq "C"} {
            set x [expr {($width - $strip_w) / 2.0}]
        } elseif {[string index $x 0] eq "="} {
            set x [expr {$width - [dict get $strip_left [string range $x 1 end]] - $strip_w}]
        }
        dict set strip_left [lindex $strip 0] $x
        if {$x < $right + 0.23} { error "row $row: strip $strip overlaps the one before it" }
        set bbox [place_strip $strip $x $base $flip]
        set right [expr {$x + $strip_w}]
        if {$right > 5.46} { error "row $row runs into the VDD riser at $strip, to $right" }
        set top [expr {max($top, [lindex $bbox 3])}]
    }
    dict set row_top $row $top
    set t [expr {$top + 0.30}]
    foreach track [dict get $channels $row] {
        foreach net $track {
            dict lappend track_y $net [list $row $t]
        }
        set t [expr {$t + $track_pitch}]
    }
    set y [expr {$t - $track_pitch + 0.11 + $row_gap + $rail_half}]
    dict set row_rail $row $rail_y
}
set height [expr {$rail_y + $rail_half + 0.12}]
puts "placed [dict size $device_info] strips and the input pair in [expr {[llength $rows]/3}] rows"

proc track_of {net row} {
    global track_y
    foreach entry [expr {[dict exists $track_y $net] ? [dict get $track_y $net] : {}}] {
        lassign $entry r t
        if {$r eq $row} { return $t }
    }
    error "net $net has no track above row $row"
}

# Supply rails and taps across the whole width
foreach {row type placements} $rows {
    set rail_y [dict get $row_rail $row]
    set lo [expr {$rail_y - $rail_half}]
    set hi [expr {$rail_y + $rail_half}]
    paint_rect metal1 0.0 $lo $width $hi
    if {$type eq "n"} {
        paint_rect psd 0.60 [expr {$rail_y-0.15}] 5.40 [expr {$rail_y+0.15}]
        paint_rect psc 0.70 [expr {$rail_y-0.08}] 5.30 [expr {$rail_y+0.08}]
    } else {
        paint_rect nsd 0.60 [expr {$rail_y-0.15}] 5.40 [expr {$rail_y+0.15}]
        paint_rect nsc 0.70 [expr {$rail_y-0.08}] 5.30 [expr {$rail_y+0.08}]
    }
}

# N wells over the PMOS rows, merged where two PMOS rows meet
# They run to both edges so that the wells of abutted slices join.
set names [dict keys $row_type]
for {set i 0} {$i < [llength $names]} {incr i} {
    set row [lindex $names $i]
    if {[dict get $row_type $row] ne "p"} continue
    set lo [expr {[dict get $row_rail $row] - 0.45}]
    set next [lindex $names [expr {$i+1}]]
    if {$next ne "" && [dict get $row_type $next] eq "p"} {
        set hi [expr {[dict get $row_rail $next] - 0.45}]
    } else {
        set hi [expr {[dict get $row_top $row] + 0.32}]
    }
    paint_rect nwell 0.0 $lo $width $hi
}

# Device terminals: sources to the rail, others by stub to a track
set track_ends {}
proc reach {net row x} {
    global track_ends
    set key "$net $row"
    if {[dict exists $track_ends $key]} {
        lassign [dict get $track_ends $key] lo hi
        dict set track_ends $key [list [expr {min($lo,$x)}] [expr {max($hi,$x)}]]
    } else {
        dict set track_ends $key [list $x $x]
    }
}

# Land a stub on its track; a second stub close beside one of the same
# net shares its via, since two Via2 cuts there would be too close
set landings {}
proc land {net row x y} {
    global landings
    set key "$net $row"
    set near {}
    foreach other [expr {[dict exists $landings $key] ? [dict get $landings $key] : {}}] {
        if {abs($other - $x) < 0.52} { set near $other }
    }
    dict lappend landings $key $x
    reach $net $row $x
    if {$near ne ""} {
        paint_rect metal2 [expr {min($x,$near)-0.11}] [expr {$y-0.105}] [expr {max($x,$near)+0.11}] [expr {$y+0.105}]
    } else {
        via via2 $x $y h h
    }
}

proc dict_or_empty {dictionary key} {
    return [expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : {}}]
}

proc row_below {row} {
    global rows
    set names {}
    foreach {r t p} $rows { lappend names $r }
    return [lindex $names [expr {[lsearch -exact $names $row] - 1}]]
}

set terminal_count {}
dict for {name info} $device_info {
    lassign $info l nf nets gates
    foreach net [concat $nets $gates] { dict incr terminal_count $net }
}
foreach net {XP XN TAIL INP INN} { dict incr terminal_count $net }

# Stubs that cross a rail keep clear of the supply stacks at its ends
set stack_clear 0.68
foreach {row type placements} $rows {
    set rail_net [expr {$type eq "n" ? "VSS" : "VDD"}]
    set rail_y [dict get $row_rail $row]
    foreach placement $placements {
        set name [lindex $placement 0 0]
        lassign [strip_terminals $name] contacts pads
        set gate_y [lindex $pads 0 1]
        foreach contact $contacts {
            lassign $contact cx cy net
            set vy [expr {min($cy, $gate_y - 0.45)}]
            if {[dict get $terminal_count $net] == 1 && $net ni $ports} {
                paint_rect metal1 [expr {$cx-0.13}] [expr {$cy-0.3}] [expr {$cx+0.13}] [expr {$cy+0.06}]
                continue
            }
            if {$net eq $rail_net} {
                paint_rect metal1 [expr {$cx-0.13}] $rail_y [expr {$cx+0.13}] $cy
            } else {
                if {$cx < $stack_clear || $cx > $width - $stack_clear} {
                    error "row $row: the $net stub at $cx runs into a supply stack"
                }
                set below [row_below $row]
                set ty [track_of $net $below]
                paint_rect metal1 [expr {$cx-0.13}] [expr {$vy-0.21}] [expr {$cx+0.13}] [expr {max($cy,$vy+0.15)}]
                via via1 $cx $vy v v
                paint_rect metal2 [expr {$cx-0.11}] $ty [expr {$cx+0.11}] $vy
                land $net $below $cx $ty
                dict lappend stubs_down $below [list $cx $ty $net]
            }
        }
        foreach pad $pads {
            lassign $pad gx gy net
            set ty [track_of $net $row]
            set gv [expr {$gy + 0.1}]
            paint_rect metal1 [expr {$gx-0.15}] $gy [expr {$gx+0.15}] [expr {$gv+0.2}]
            via via1 $gx $gv h v
            paint_rect metal2 [expr {$gx-0.11}] $gv [expr {$gx+0.11}] $ty
            land $net $row $gx $ty
            dict lappend stubs_up $row [list $gx $ty $net]
        }
    }
}

# Check that no gate stub climbs past a drain or source stub coming down
set crossings {}
dict for {row ups} $stubs_up {
    if {![dict exists $stubs_down $row]} continue
    foreach up $ups {
        lassign $up ux ut unet
        foreach down [dict get $stubs_down $row] {
            lassign $down dx dt dnet
            if {$unet ne $dnet && abs($ux - $dx) < 0.43 && $ut >= $dt} {
                lappend crossings "above row $row the $unet gate stub at $ux crosses the $dnet stub at $dx"
            }
        }
    }
}
dict for {key xs} $landings {
    lassign $key net row
    set t [track_of $net $row]
    foreach x $xs {
        foreach {stubs direction} [list [dict_or_empty $stubs_up $row] up [dict_or_empty $stubs_down $row] down] {
            foreach stub $stubs {
                lassign $stub sx st snet
                if {$snet eq $net || abs($sx - $x) >= 0.47} continue
                if {($direction eq "up" && $t < $st) || ($direction eq "down" && $t > $st)} {
                    lappend crossings "above row $row the $snet stub at $sx passes the $net via at $x"
                }
            }
        }
    }
}
if {[llength $crossings]} { error [join $crossings \n] }

# Input pair, finger pairs top to bottom A B B A, repeated
# MINP takes the A pairs and MINN the B pairs, so both share one centroid.
# TAIL takes the even contacts, so XP and XN each own the same number of
# inner drains. XP and XN leave downward on Metal2 bars, past the reset
# row to the tracks above the latch, and TAIL upward; INP leaves from the
# left gate ends and INN from the right ones, upward. The XP and XN bars,
# and the INP and INN bars, run equally far.
set pair_rail [dict get $row_rail PAIR]
findlabel PAIR/D0
lassign [box values] sx s0y
findlabel PAIR/G0
lassign [box values] right_pad g0y
select cell PAIR
lassign [box values] px0 py0 px1 py1
select clear
set left_pad [expr {$px0 + ($px1 - $right_pad)}]
set index [lsearch -exact $devices MINP]
set pair_l [lindex $devices [expr {$index+3}]]
set pair_nf [lindex $devices [expr {$index+4}]]
set pitch [expr {$pair_l + 0.38}]
set strip_nets {TAIL}
set gate_sides {}
for {set pair 0} {$pair < $pair_nf} {incr pair} {
    set side [expr {$pair % 4 == 0 || $pair % 4 == 3 ? "left" : "right"}]
    lappend strip_nets [expr {$side eq "left" ? "XP" : "XN"}] TAIL
    lappend gate_sides [expr {2*$pair}] $side [expr {2*$pair + 1}] $side
}
set lowest [expr {2*$pair_nf - 1}]
set bar_x [dict create XP 2.55 TAIL 3.00 XN 3.45]
for {set i 0} {$i < [llength $strip_nets]} {incr i} {
    set net [lindex $strip_nets $i]
    via via1 [dict get $bar_x $net] [expr {$s0y - $i*$pitch}] h v
}
foreach net {XP XN} {
    set bx [dict get $bar_x $net]
    set ty [track_of $net LATCHN]
    set top_strip [expr {$s0y - [lsearch -exact $strip_nets XP]*$pitch}]
    paint_rect metal2 [expr {$bx-0.11}] $ty [expr {$bx+0.11}] $top_strip
    via via2 $bx $ty v h
    reach $net LATCHN $bx
}
set bx [dict get $bar_x TAIL]
set ty [track_of TAIL PAIR]
paint_rect metal2 [expr {$bx-0.11}] [expr {$s0y - ([llength $strip_nets]-1)*$pitch}] [expr {$bx+0.11}] $ty
via via2 $bx $ty v h
reach TAIL PAIR $bx
foreach {finger side} $gate_sides {
    set gx [expr {$side eq "left" ? $left_pad : $right_pad}]
    via via1 $gx [expr {$g0y - $finger*$pitch}] v v
}

# Widen every gate pad outward, since a short finger's pad alone is under
# the Metal1 minimum area
for {set finger 0} {$finger < 2*$pair_nf} {incr finger} {
    set gy [expr {$g0y - $finger*$pitch}]
    paint_rect metal1 [expr {$left_pad-0.30}] [expr {$gy-0.13}] $left_pad [expr {$gy+0.13}]
    paint_rect metal1 $right_pad [expr {$gy-0.13}] [expr {$right_pad+0.30}] [expr {$gy+0.13}]
}
foreach {side net} {left INP right INN} {
    set gx [expr {$side eq "left" ? $left_pad : $right_pad}]
    set ty [track_of $net PAIR]
    paint_rect metal2 [expr {$gx-0.11}] [expr {$g0y - $lowest*$pitch}] [expr {$gx+0.11}] $ty
    via via2 $gx $ty h h
    reach $net PAIR $gx
}

# Dummies: drain, source and gate to a Metal1 strap down to the pair's rail
set strap_x 0.95
set strap_top $pair_rail
foreach dummy {DUMMYB DUMMYT} {
    findlabel $dummy/D
    lassign [box values] dx dy
    findlabel $dummy/S
    lassign [box values] sx sy
    findlabel $dummy/G
    lassign [box values] gx gy
    foreach y [list $dy $sy] {
        paint_rect metal1 [expr {$strap_x-0.1}] [expr {$y-0.1}] [expr {$gx+0.4}] [expr {$y+0.1}]
        set strap_top [expr {max($strap_top, $y+0.1)}]
    }
    paint_rect metal1 [expr {$gx-0.08}] [expr {min($dy,$sy)-0.1}] [expr {$gx+0.08}] [expr {max($dy,$sy)+0.1}]
}
paint_rect metal1 [expr {$strap_x-0.1}] $pair_rail [expr {$strap_x+0.1}] $strap_top

# Input capacitors, stacked over the input stage
# The top plates leave through TopMetal1 tabs at the outer ends of the
# stack, INP at the bottom left and INN at the top right, and drop to
# Metal5 islands clear of the bottom plates.
set stack_y [track_of INP PAIR]
set index [lsearch -exact $devices CINP]
lassign [lrange $devices [expr {$index+2}] [expr {$index+3}]] cap_w cap_l
set plate_w [expr {$cap_w + 1.2}]
set plate_h [expr {$cap_l + 1.2}]
set cap_x [expr {$width/2.0 - $plate_w/2.0}]
# The bottom plates are Metal5 wider than 0.39 um, facing each other
# over more than 1 um, so they keep the 0.24 um that the kit's layout
# rules ask beside such a line (Metal(n), rule Mn.e), not the 0.21 um
# minimum space.
set wide_space 0.24
set cap_lo [expr {$stack_y - $wide_space/2.0 - $plate_h}]
set cap_hi [expr {$stack_y + $wide_space/2.0}]
box values [um $cap_x] [um $cap_lo] [um $cap_x] [um $cap_lo]
magic::gencell sg13g2::cap_cmim CINP w $cap_w l $cap_l
box values [um $cap_x] [um $cap_hi] [um $cap_x] [um $cap_hi]
magic::gencell sg13g2::cap_cmim CINN w $cap_w l $cap_l
dict set plate_span CINP [list $cap_lo [expr {$cap_lo + $plate_h}]]
dict set plate_span CINN [list $cap_hi [expr {$cap_hi + $plate_h}]]

# Each island is also wider than 0.39 um and runs more than 1 um along
# its plate's edge, so it keeps the same space from the plate.
set plate_in [expr {$cap_x + 0.8}]
set island_half 0.31
set island_lo [expr {$cap_lo - $island_half - $wide_space}]
set island_hi [expr {$cap_hi + $plate_h + $island_half + $wide_space}]
if {$island_hi + 0.63 > $height - 0.2} { error "the INN island at $island_hi lies above the slice" }
foreach {net tab_lo tab_hi island_y rx} [list \
        INP $plate_in [expr {$plate_in+1.64}] $island_lo [riser_x INP] \
        INN [expr {$width-$plate_in-1.64}] [expr {$width-$plate_in}] $island_hi [riser_x INN]] {
    set tab_x [expr {($tab_lo + $tab_hi) / 2.0}]
    if {$net eq "INP"} {
        paint_rect metal6 $tab_lo [expr {$island_y - 0.63}] $tab_hi [expr {$cap_lo + 1.6}]
    } else {
        paint_rect metal6 $tab_lo [expr {$cap_hi + $plate_h - 1.6}] $tab_hi [expr {$island_y + 0.63}]
    }
    paint_rect via5 [expr {$tab_x-$island_half}] [expr {$island_y-$island_half}] \
        [expr {$tab_x+$island_half}] [expr {$island_y+$island_half}]
    paint_rect metal5 [expr {min($tab_x,$rx)-$island_half}] [expr {$island_y-$island_half}] \
        [expr {max($tab_x,$rx)+$island_half}] [expr {$island_y+$island_half}]
    via via4 $rx $island_y v h
    dict lappend track_y $net [list ISLAND $island_y]
}

# Bottom plates reach out between the top plate's tab and the axis, so
# that the SE riser below sees VSS and not the INP tab; the INN end gets
# the same for symmetry
set tongue [expr {$island_lo - 0.63}]
paint_rect metal5 2.30 $tongue 3.70 $cap_lo
set tongue [expr {$island_hi + 0.63}]
paint_rect metal5 2.30 [expr {$cap_hi + $plate_h}] 3.70 $tongue

# Bottom plates to the VSS riser through a Metal5 tab at each plate's middle
set vss_x [dict get $supplies VSS]
foreach name {CINP CINN} {
    lassign [dict get $plate_span $name] lo hi
    set middle [expr {($lo + $hi) / 2.0}]
    paint_rect metal5 0.10 [expr {$middle-0.3}] [expr {$cap_x+0.5}] [expr {$middle+0.3}]
    via via4 $vss_x $middle v v
    dict lappend track_y VSS [list PLATE $middle]
}

# Supply risers: stacks up from each rail at its end of the slice
# The stack's Metal2 and Metal3 pads are narrow, to keep clear of the
# neighbouring slice's, and run up into the row to meet the minimum area;
# on the outer rails, which no stub crosses, they run inward instead.
foreach {row type placements} $rows {
    set net [expr {$type eq "n" ? "VSS" : "VDD"}]
    set sx [dict get $supplies $net]
    set rail_y [dict get $row_rail $row]
    via via1 $sx $rail_y h v
    via via2 $sx $rail_y v v
    via via3 $sx $rail_y v v
    if {$row in {BOTTOM TOP}} {
        set inward [expr {$sx < $width/2 ? 0.595 : -0.595}]
        foreach layer {metal2 metal3} {
            paint_rect $layer [expr {$sx-0.105*($inward > 0 ? 1 : -1)}] [expr {$rail_y-0.105}] [expr {$sx+$inward}] [expr {$rail_y+0.105}]
        }
    } else {
        foreach layer {metal2 metal3} {
            paint_rect $layer [expr {$sx-0.105}] [expr {$rail_y-0.15}] [expr {$sx+0.105}] [expr {$rail_y+0.55}]
        }
    }
    dict lappend track_y $net [list RAIL $rail_y]
}
foreach {net sx} $supplies {
    set ys {}
    foreach entry [dict get $track_y $net] {
        lassign $entry r t
        lappend ys $t
        if {$r ni {RAIL PLATE ISLAND}} {
            via via3 $sx $t h v
            reach $net $r $sx
        }
    }
    set ys [lsort -real $ys]
    paint_rect metal4 [expr {$sx-0.11}] [lindex $ys 0] [expr {$sx+0.11}] [lindex $ys end]
}

# RBL enters at the top edge and Q leaves at the bottom one
set riser_extra [dict create "RBL [riser_x RBL]" $height "Q [riser_x Q]" 0.0]

# VSS risers shield RBL and VREF from INP and INN on one side and from
# TAPB on the other. The outer pair runs down to the INP island as well,
# since the INP riser there otherwise faces the SE riser across the pair
# (0.23 fF of SE on INP against 0.04 fF on INN, extracted).
set shield_lo [expr {$island_lo - 0.3}]
set shield_hi [expr {max([track_of TAPB PASSP], $island_hi) + 0.3}]
foreach x {1.15 4.85} { dict set riser_extra "VSS $x" [list $shield_lo $shield_hi] }
set shield_lo [expr {[track_of SE PASSN] - 0.3}]
set shield_hi [expr {[track_of TAPB PASSP] + 0.3}]
foreach x {2.05 3.95} { dict set riser_extra "VSS $x" [list $shield_lo $shield_hi] }

# INP and INN risers each run the whole height of the capacitor stack,
# although each island sits at one end, so that both see the same wires
dict set riser_extra "INP [riser_x INP]" $island_hi
dict set riser_extra "INN [riser_x INN]" $island_lo

# Risers
set row_names {}
foreach {row type placements} $rows { lappend row_names $row }
set riser_spans [list [list VSS $vss_x 0 $height] [list VDD [dict get $supplies VDD] 0 $height]]
foreach riser $risers {
    lassign $riser net rx from to
    set ys {}
    foreach entry [dict get $track_y $net] {
        lassign $entry r t
        if {$r eq "ISLAND"} {
            if {$from eq ""} { lappend ys $t }
            continue
        }
        set index [lsearch -exact $row_names $r]
        if {$from ne "" && ($index < [lsearch -exact $row_names $from] || $index > [lsearch -exact $row_names $to])} continue
        lappend ys $t
        reach $net $r $rx
        via via3 $rx $t h v
    }
    set ys [lsort -real [concat $ys [dict_or_empty $riser_extra "$net $rx"]]]
    set lo [lindex $ys 0]
    set hi [lindex $ys end]
    foreach other $riser_spans {
        lassign $other other_net other_x other_lo other_hi
        if {abs($other_x - $rx) < 0.43 && $lo < $other_hi + 0.5 && $other_lo < $hi + 0.5} {
            error "riser $net at $rx crosses riser $other_net at $other_x"
        }
    }
    lappend riser_spans [list $net $rx $lo $hi]
    if {[llength $ys] > 1} {
        paint_rect metal4 [expr {$rx-0.11}] $lo [expr {$rx+0.11}] $hi
    }
}

# Tracks; lines and supply shields run across the whole width
set drawn {}
dict for {key ends} $track_ends {
    lassign $key net row
    lassign $ends lo hi
    if {$net in {VDD VSS} || ([dict exists $lines $net] && [dict get $lines $net] eq $row)} {
        set lo 0.15
        set hi [expr {$width - 0.15}]
    } elseif {$hi - $lo < 0.4} {
        set middle [expr {($lo + $hi) / 2.0}]
        set lo [expr {$middle - 0.2}]
        set hi [expr {$middle + 0.2}]
    }
    if {$lo < 0.30 || $hi > $width - 0.30} {
        if {$lo != 0.15 || $hi != $width - 0.15} { error "the $net track above row $row ends too near an edge" }
    }
    set ty [track_of $net $row]
    foreach other [dict_or_empty $drawn "$row $ty"] {
        lassign $other other_net other_lo other_hi
        if {$lo - 0.15 < $other_hi + 0.36 && $other_lo - 0.15 < $hi + 0.36} {
            error "tracks of $net and $other_net meet above row $row"
        }
    }
    dict lappend drawn "$row $ty" [list $net $lo $hi]
    paint_rect metal3 [expr {$lo-0.15}] [expr {$ty-0.11}] [expr {$hi+0.15}] [expr {$ty+0.11}]
}
dict for {net row} $lines {
    if {![dict exists $track_ends "$net $row"]} { error "line $net has no track above row $row" }
}

puts "drew [dict size $drawn] track segments and [llength $riser_spans] risers"

# Port labels, clear of vias and tap contacts
dict for {net row} $lines {
    label_at $net metal3 0.5 [track_of $net $row]
}
label_at VSS metal1 0.5 [dict get $row_rail BOTTOM]
label_at VDD metal1 0.5 [dict get $row_rail QP]
label_at RBL metal4 [riser_x RBL] [expr {$height - 0.2}]
label_at Q metal4 [riser_x Q] 0.2

# Write out
select top cell
port makeall
file mkdir $outdir
cd $outdir
gds write $cell.gds
puts "ishmarg_sa_slice: [format %.2f $width] x [format %.2f $height] um written to $outdir/$cell.gds"
quit -noprompt
