# run from the project root (make layout)
set placement layout/tg_dac_placement.txt
set out build/layout/tg_dac

# row tracks on metal3, bottom to top; spines on metal2 in the same order, vss beside vgn, tail and vgc
set tracks {vss vgn vss tail vss vgc vss g0_select g0_dump g1_select g1_dump g2_select g2_dump
    g3_select g3_dump g4_select g4_dump g5_select g5_dump vdd}
set track_pitch 0.65
set spine_pitch 0.7

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal1 up to metal4, each via beside the one below
proc stack {x y} {
    via1 $x $y
    rect metal2 $x [expr {$y - 0.16}] [expr {$x + 0.4}] [expr {$y + 0.16}]
    via2 [expr {$x + 0.4}] $y
    rect metal3 [expr {$x + 0.4}] [expr {$y - 0.17}] [expr {$x + 0.8}] [expr {$y + 0.17}]
    via3 [expr {$x + 0.8}] $y
}

# substrate or well tap: diffusion, one contact row, li, mcon and metal1
proc tap {plus contact x1 y1 x2 y2} {
    rect $plus $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect viali [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# one kit device in a cell of its own, centred on its origin
proc device {cell kind w l args} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [dict create w $w l $l guard 0] $args]
    sky130::sky130_fd_pr__${kind}_01v8_draw $p
}

proc place {cell x y} {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc read_placement {file} {
    set pitch {}
    set rows {}
    set f [open $file]
    foreach line [split [read $f] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[lindex $line 0] eq "pitch"} {
            set pitch [lrange $line 1 2]
        } else {
            lappend rows $line
        }
    }
    close $f
    if {[llength $pitch] != 2} { error "$file: no pitch line" }
    set columns [llength [lindex $rows 0]]
    if {[llength $rows] % 2 == 0 || $columns % 2 == 0} { error "$file: the grid must have odd dimensions" }
    foreach row $rows r [lsearch -all $rows *] {
        if {[llength $row] != $columns} { error "$file: rows of unequal length" }
        foreach site $row c [lsearch -all $row *] {
            if {$site ni {g5 g4 g3 g2 g1 g0 on d}} { error "$file: unknown site '$site'" }
            set edge [expr {$r == 0 || $r == [llength $rows] - 1 || $c == 0 || $c == $columns - 1}]
            if {$edge && $site ne "d"} { error "$file: the outer ring must be dummies" }
        }
    }
    return [list $pitch $rows]
}

snap internal
device tg_dac_src nfet 2 6        ;# W*L 12 um^2 for DNL
device tg_dac_sw nfet 0.42 0.15    ;# under the cascode: full gate drive
device tg_dac_cas nfet 2 1         ;# vdsat 0.1 V, shields the source
device tg_dac_in_n nfet 0.42 0.15 botc 0
device tg_dac_in_p pfet 1 0.25 topc 0
device tg_dac_drive_n nfet 0.7 0.15 botc 0
device tg_dac_drive_p pfet 6 0.25 topc 0

# unit cell: source, switch t, dump d, cascode; internal nets us and uc on metal1
load tg_dac_unit
place tg_dac_src 4.8 3.0   ;# us | vss
place tg_dac_sw 1.2 9.0    ;# dump d: vdd | us
place tg_dac_sw 3.2 9.0    ;# switch t: us | uc
place tg_dac_cas 6.0 9.15  ;# uc | tail, gate contact midway under the g4 pair

# net us, around the source's top gate contact
rect metal1 1.305 8.79 3.095 9.21
rect metal1 1.9 6.7 2.3 9.21
rect metal1 1.2 6.7 2.3 7.0
rect metal1 1.2 3.6 1.5 7.0
rect metal1 1.2 3.6 1.77 4.0

# net uc
rect metal1 3.305 8.79 5.70 9.21

# dump gate out to its pad
rect metal1 0.29 9.37 1.345 9.6

# unused bottom gate contacts of the switches, grown to metal1's least area
rect metal1 1.055 8.28 1.345 8.63
rect metal1 3.055 8.28 3.345 8.63

# vss plate over the source's gate, under the tail and vgc tracks
rect metal1 1.95 2.03 7.83 3.97

# substrate tap on the source's vss end
tap psd psc 8.4 2.2 8.9 3.8
rect metal1 7.83 2.6 8.8 3.4

# terminal pads: name, column x, pad y
set pads {gNb 0.45 9.53 vdd 0.98 9.0 gN 3.2 9.53 vgn 3.8 1.725 vgc 6.0 10.425 tail 6.55 8.3 vss 7.95 3.0}
foreach {name x y} $pads { via1 $x $y }

# vgc's stub runs on past its pad under the whole g4 pair, so that both lines cross it alike
rect metal2 5.84 10.425 6.16 10.95

set unit_w 9.2
set unit_h [expr {[llength $tracks] * $track_pitch}]

# array
lassign [read_placement $placement] pitch rows
lassign $pitch px py
if {$px < $unit_w || $py < $unit_h} { error "pitch $px $py is below the unit's $unit_w $unit_h" }
set nrows [llength $rows]
set ncols [llength [lindex $rows 0]]
set array_w [expr {$ncols * $px}]
set array_h [expr {$nrows * $py}]
proc spine_x {k} {
    global array_w spine_pitch
    return [expr {$array_w + 1.5 + $spine_pitch * $k}]
}
proc track_y {k y0} {
    global track_pitch
    return [expr {$y0 + 0.35 + $track_pitch * $k}]
}
# the track of a net nearest to y
proc track_of {net y y0} {
    global tracks
    set best {}
    foreach k [lsearch -all -exact $tracks $net] {
        if {$best eq "" || abs([track_y $k $y0] - $y) < abs([track_y $best $y0] - $y)} { set best $k }
    }
    return $best
}
set last [expr {[llength $tracks] - 1}]
set bus_right [expr {[spine_x $last] + 2.0}]

# where each unit's source current enters the vss wiring, for the return-path check
file mkdir build/layout
set sources [open $out.sources w]
puts $sources "# group x_um y_um: metal1 at each unit's vss pad"

load tg_dac
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [expr {($nrows - 1 - $r) * $py}]
    foreach net $tracks k [lsearch -all $tracks *] {
        set y [track_y $k $y0]
        rect metal3 0 [expr {$y - 0.17}] [expr {[spine_x $k] + 0.17}] [expr {$y + 0.17}]
        via2 [spine_x $k] $y
        if {$net eq "vss"} {
            # vss tracks up to the column straps and the right bus
            for {set c 0} {$c < $ncols} {incr c} {
                via3 [expr {$c * $px + 7.2}] $y
                via3 [expr {$c * $px + 8.7}] $y
            }
            via3 [expr {[spine_x $k] - 0.35}] $y
        }
    }
    for {set c 0} {$c < $ncols} {incr c} {
        set x0 [expr {$c * $px}]
        set group [lindex $rows $r $c]
        place tg_dac_unit $x0 $y0
        if {$group ne "d"} {
            set vss_pad [lrange $pads [expr {[lsearch $pads vss] + 1}] [expr {[lsearch $pads vss] + 2}]]
            puts $sources [format "%s %.3f %.3f" $group [expr {$x0 + [lindex $vss_pad 0]}] [expr {$y0 + [lindex $vss_pad 1]}]]
        }
        switch $group {
            on { set taps {gNb vss vdd vdd gN vdd vgn vgn vgc vgc tail tail vss vss} }
            d { set taps {gNb vss vdd vss gN vss vgn vss vgc vss tail vss vss vss} }
            default { set taps [list gNb ${group}_dump vdd vdd gN ${group}_select vgn vgn vgc vgc tail tail vss vss] }
        }
        set stubs $pads
        if {$group eq "d"} {
            # dummy: us and uc tied to vss as well, so every device is shorted
            lappend stubs us 2.1 7.8 uc 4.4 9.0
            lappend taps us vss uc vss
            via1 [expr {$x0 + 2.1}] [expr {$y0 + 7.8}]
            via1 [expr {$x0 + 4.4}] [expr {$y0 + 9.0}]
        }
        foreach {name x y} $stubs {
            set x [expr {$x0 + $x}]
            set y [expr {$y0 + $y}]
            set ty [track_y [track_of [dict get $taps $name] $y $y0] $y0]
            rect metal2 [expr {$x - 0.16}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.19}]
            via2 $x $ty
        }
    }
}

# vss mesh on metal4: a strap over every column, buses over the top and bottom dummy rows and over the
# spines, which take the array's current to the pin at the bottom right
set mesh_bottom -0.9
set mesh_top [expr {$array_h + 0.9}]
for {set c 0} {$c < $ncols} {incr c} {
    rect metal4 [expr {$c * $px + 6.45}] $mesh_bottom [expr {$c * $px + 9.45}] $mesh_top
}
rect metal4 $mesh_bottom $mesh_bottom $bus_right $py
rect metal4 $mesh_bottom [expr {$array_h - $py}] $bus_right $mesh_top

# p+ guard ring, tied to the mesh along its top and bottom sides
set ring_left -0.8
set ring_right [expr {$array_w + 0.5}]
tap psd psc $ring_left -0.8 $ring_right -0.3
tap psd psc $ring_left [expr {$array_h + 0.3}] $ring_right [expr {$array_h + 0.8}]
tap psd psc $ring_left -0.8 [expr {$ring_left + 0.5}] [expr {$array_h + 0.8}]
tap psd psc [expr {$ring_right - 0.5}] -0.8 $ring_right [expr {$array_h + 0.8}]
for {set c 0} {$c < $ncols} {incr c} {
    stack [expr {$c * $px + 3.0}] -0.55
    stack [expr {$c * $px + 3.0}] [expr {$array_h + 0.55}]
}

# select drivers below the array, per bit: the dump driver, the input inverter, the select driver.
# The kit's generator centres a device with one gate contact, which then sits (w + 0.24)/2 above an
# nfet's centre and (w + 0.28)/2 below a pfet's.
set bits {g0 g1 g2 g3 g4 g5}
set y_out0 -1.5
set y_vdd -9.9
set y_gate_p -17.0
set y_gate_n -18.4
set y_vss -20.3
set y_pins -21.5
set y_mid [expr {($y_gate_n + $y_gate_p) / 2}]
set drivers_right [expr {6.0 * [llength $bits] + 1.5}]
rect nwell 0.3 [expr {$y_gate_p - 0.25}] $drivers_right [expr {$y_vdd + 0.5}]
tap nsd nsc 0.6 [expr {$y_vdd - 0.25}] [expr {$drivers_right - 0.3}] [expr {$y_vdd + 0.25}]
tap psd psc 0.6 [expr {$y_vss - 0.25}] [expr {$drivers_right - 0.3}] [expr {$y_vss + 0.25}]
rect metal1 0.67 [expr {$y_vdd - 0.18}] [expr {[spine_x $last] + 0.16}] [expr {$y_vdd + 0.18}]
via1 [spine_x $last] $y_vdd

# inverter at cx: gate strip, input pad at cx - 0.6 and y_mid, output on metal2 at cx + 0.6
proc inverter {cx n p wn wp} {
    global y_gate_n y_gate_p y_mid y_vss y_vdd
    place $n $cx [expr {$y_gate_n - ($wn + 0.24) / 2}]
    place $p $cx [expr {$y_gate_p + ($wp + 0.28) / 2}]
    rect metal1 [expr {$cx - 0.145}] $y_gate_n [expr {$cx + 0.145}] $y_gate_p
    rect metal1 [expr {$cx - 0.76}] [expr {$y_mid - 0.16}] [expr {$cx + 0.145}] [expr {$y_mid + 0.16}]
    set n_bottom [expr {$y_gate_n - 0.275 - $wn}]
    set p_top [expr {$y_gate_p + 0.32 + $wp}]
    rect metal1 [expr {$cx - 0.335}] $y_vss [expr {$cx - 0.105}] $n_bottom
    rect metal1 [expr {$cx - 0.385}] $p_top [expr {$cx - 0.155}] $y_vdd
    set n_drain [expr {$y_gate_n - 0.275 - $wn / 2.0}]
    set p_drain [expr {$y_gate_p + 0.32 + $wp / 2.0}]
    rect metal1 [expr {$cx + 0.105}] [expr {$n_drain - 0.16}] [expr {$cx + 0.76}] [expr {$n_drain + 0.16}]
    rect metal1 [expr {$cx + 0.155}] [expr {$p_drain - 0.16}] [expr {$cx + 0.76}] [expr {$p_drain + 0.16}]
    via1 [expr {$cx + 0.6}] $n_drain
    via1 [expr {$cx + 0.6}] $p_drain
    return [list $n_drain $p_drain]
}

foreach bit $bits {
    set b [lsearch $bits $bit]
    set cx_dump [expr {6.0 * $b + 2.0}]
    set cx_in [expr {$cx_dump + 2.0}]
    set cx_select [expr {$cx_dump + 4.0}]
    inverter $cx_dump tg_dac_drive_n tg_dac_drive_p 0.7 6
    lassign [inverter $cx_in tg_dac_in_n tg_dac_in_p 0.42 1] n_drain p_drain
    inverter $cx_select tg_dac_drive_n tg_dac_drive_p 0.7 6

    # pin to the dump driver and the input inverter
    rect metal1 [expr {$cx_dump - 0.76}] [expr {$y_mid - 0.16}] [expr {$cx_in + 0.145}] [expr {$y_mid + 0.16}]
    via1 [expr {$cx_dump - 0.6}] $y_mid
    rect metal2 [expr {$cx_dump - 0.76}] $y_pins [expr {$cx_dump - 0.44}] $y_mid
    box values [expr {$cx_dump - 0.76}]um ${y_pins}um [expr {$cx_dump - 0.44}]um [expr {$y_pins + 0.4}]um
    label $bit c metal2
    port make

    # input inverter to the select driver
    rect metal2 [expr {$cx_in + 0.44}] [expr {$n_drain - 0.16}] [expr {$cx_in + 0.76}] [expr {$p_drain + 0.16}]
    rect metal2 [expr {$cx_in + 0.44}] [expr {$y_mid - 0.16}] [expr {$cx_select - 0.44}] [expr {$y_mid + 0.16}]
    via1 [expr {$cx_select - 0.6}] $y_mid

    # both drivers up to their own tracks and across to their spines
    foreach cx [list $cx_select $cx_dump] net [list ${bit}_select ${bit}_dump] {
        set k [lsearch $tracks $net]
        set x [expr {$cx + 0.6}]
        set y [expr {$y_out0 - $track_pitch * ($k - [lsearch $tracks g0_select])}]
        rect metal2 [expr {$x - 0.16}] [expr {$y_gate_n - 1.2}] [expr {$x + 0.16}] [expr {$y + 0.19}]
        rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {[spine_x $k] + 0.17}] [expr {$y + 0.17}]
        via2 $x $y
        via2 [spine_x $k] $y
        set spine_bottom($k) [expr {$y - 0.19}]
    }
}

# the drivers' own vss joins the array's at the pin
set x_pin [expr {[spine_x $last] + 0.9}]
rect metal1 0.67 [expr {$y_vss - 0.18}] [expr {$x_pin + 0.16}] [expr {$y_vss + 0.18}]
stack $x_pin $y_vss
rect metal4 [expr {$array_w}] [expr {$y_vss - 0.6}] $bus_right $mesh_top
box values [expr {$x_pin + 0.4}]um [expr {$y_vss - 0.4}]um [expr {$x_pin + 1.0}]um [expr {$y_vss + 0.4}]um
label vss c metal4
port make

# spines and the other port labels
foreach net $tracks k [lsearch -all $tracks *] {
    set x [spine_x $k]
    set bottom [expr {[info exists spine_bottom($k)] ? $spine_bottom($k) : $y_pins}]
    rect metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$array_h - 0.1}]
    if {$net in {vdd vgn vgc tail}} {
        box values [expr {$x - 0.2}]um ${y_pins}um [expr {$x + 0.2}]um [expr {$y_pins + 0.4}]um
        label $net c metal2
        port make
    }
}

close $sources

select top cell
set bbox [box values]
set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
puts [format "tg_dac: %d x %d sites, array %.2f x %.2f um, cell %.2f x %.2f um" $ncols $nrows \
    $array_w $array_h $width $height]
gds write $out.gds
quit -noprompt
