# run from the project root (make layout)
set placement layout/tg_dac_placement.txt
set out build/layout/tg_dac

# row tracks on metal3, bottom to top; spines on metal2 in the same order
set nets {vss vgn g0 g0b g1 g1b g2 g2b g3 g3b g4 g4b g5 g5b vdd tail vgc}
set track_pitch 0.7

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

# substrate or well tap: diffusion, one contact row, li, mcon and metal1
proc tap {plus contact x1 y1 x2 y2} {
    rect $plus $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect locali [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect viali [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

# one kit device in a cell of its own, centred on its origin
proc device {cell kind w l} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] [dict create w $w l $l guard 0]]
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
device tg_dac_invn nfet 0.42 0.5   ;# L 0.5 for low leakage
device tg_dac_invp pfet 0.42 0.5

# unit cell: source, switch t, dump d, cascode; internal nets us and uc on metal1
load tg_dac_unit
place tg_dac_src 4.8 3.0   ;# us | vss
place tg_dac_sw 1.2 9.0    ;# dump d: vdd | us
place tg_dac_sw 3.2 9.0    ;# switch t: us | uc
place tg_dac_cas 6.0 9.0   ;# uc | tail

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

# substrate tap on the source's vss end
tap psd psc 8.4 2.2 8.9 3.8
rect metal1 7.83 2.6 8.8 3.4

# terminal pads: name, column x, pad y
set pads {gNb 0.45 9.53 vdd 0.98 9.0 gN 3.2 9.53 vgn 3.8 1.725 vgc 6.0 10.36 tail 6.55 8.3 vss 7.95 3.0}
foreach {name x y} $pads { via1 $x $y }

set unit_w 9.2
set unit_h [expr {[llength $nets] * $track_pitch}]

# array
lassign [read_placement $placement] pitch rows
lassign $pitch px py
if {$px < $unit_w || $py < $unit_h} { error "pitch $px $py is below the unit's $unit_w $unit_h" }
set nrows [llength $rows]
set ncols [llength [lindex $rows 0]]
set array_w [expr {$ncols * $px}]
set array_h [expr {$nrows * $py}]
proc spine_x {net} {
    global nets array_w
    return [expr {$array_w + 1.0 + [lsearch $nets $net]}]
}
proc track_y {net y0} {
    global nets track_pitch
    return [expr {$y0 + 0.35 + $track_pitch * [lsearch $nets $net]}]
}

# where each unit's source current enters the vss wiring, for the return-path check
file mkdir build/layout
set sources [open $out.sources w]
puts $sources "# group x_um y_um: metal1 at each unit's vss pad"

load tg_dac
for {set r 0} {$r < $nrows} {incr r} {
    set y0 [expr {($nrows - 1 - $r) * $py}]
    foreach net $nets {
        set y [track_y $net $y0]
        rect metal3 0 [expr {$y - 0.17}] [expr {[spine_x $net] + 0.17}] [expr {$y + 0.17}]
        via2 [spine_x $net] $y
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
            default { set taps [list gNb ${group}b vdd vdd gN $group vgn vgn vgc vgc tail tail vss vss] }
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
            set ty [track_y [dict get $taps $name] $y0]
            rect metal2 [expr {$x - 0.16}] [expr {min($y, $ty) - 0.19}] [expr {$x + 0.16}] [expr {max($y, $ty) + 0.19}]
            via2 $x $ty
        }
    }
}

# code inverters below the array, one column pair each: gate at cx - 1.0, output at cx + 0.395
set yn -11.0
set yp -14.5
set bits {g0 g1 g2 g3 g4 g5}
set spine_bottom [expr {$yp - 1.6}]
rect nwell 0.3 [expr {$yp - 1.9}] [expr {4.0 * [llength $bits] + 1.0}] [expr {$yp + 1.2}]
tap psd psc 0.6 [expr {$yn + 0.95}] [expr {4.0 * [llength $bits] + 0.2}] [expr {$yn + 1.45}]
tap nsd nsc 0.6 [expr {$yp - 1.45}] [expr {4.0 * [llength $bits] + 0.2}] [expr {$yp - 0.95}]
rect metal1 0.67 [expr {$yn + 1.05}] [expr {[spine_x vss] + 0.16}] [expr {$yn + 1.35}]
via1 [spine_x vss] [expr {$yn + 1.2}]
rect metal1 0.67 [expr {$yp - 1.35}] [expr {[spine_x vdd] + 0.16}] [expr {$yp - 1.05}]
via1 [spine_x vdd] [expr {$yp - 1.2}]
foreach bit $bits {
    set b [lsearch $bits $bit]
    set cx [expr {2.0 + 4.0 * $b}]
    place tg_dac_invn $cx $yn   ;# L 0.5 for low leakage
    place tg_dac_invp $cx $yp
    foreach y [list $yn $yp] rail [list [expr {$yn + 1.2}] [expr {$yp - 1.2}]] {
        rect metal1 [expr {$cx - 0.9}] [expr {$y - 0.21}] [expr {$cx - 0.28}] [expr {$y + 0.21}]
        rect metal1 [expr {$cx - 0.9}] [expr {min($y, $rail)}] [expr {$cx - 0.62}] [expr {max($y, $rail)}]
        via1 [expr {$cx + 0.395}] $y
    }
    rect metal1 [expr {$cx - 1.16}] [expr {$yn - 0.6}] [expr {$cx + 0.23}] [expr {$yn - 0.37}]
    via1 [expr {$cx - 1.0}] [expr {$yn - 0.53}]
    rect metal1 [expr {$cx - 1.16}] [expr {$yp + 0.37}] [expr {$cx + 0.23}] [expr {$yp + 0.6}]
    via1 [expr {$cx - 1.0}] [expr {$yp + 0.53}]
    set y_in [expr {$yn + 2.0 + $track_pitch * 2 * $b}]
    set y_out [expr {$y_in + $track_pitch}]
    rect metal2 [expr {$cx - 1.16}] [expr {$yp + 0.37}] [expr {$cx - 0.84}] [expr {$y_in + 0.19}]
    rect metal2 [expr {$cx + 0.235}] [expr {$yp - 0.16}] [expr {$cx + 0.555}] [expr {$y_out + 0.19}]
    foreach x [list [expr {$cx - 1.0}] [expr {$cx + 0.395}]] y [list $y_in $y_out] net [list $bit ${bit}b] {
        rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {[spine_x $net] + 0.17}] [expr {$y + 0.17}]
        via2 $x $y
        via2 [spine_x $net] $y
    }
}

# spines and port labels
foreach net $nets {
    set x [spine_x $net]
    rect metal2 [expr {$x - 0.2}] $spine_bottom [expr {$x + 0.2}] [expr {$array_h - 0.1}]
    if {$net in {vdd vss vgn vgc tail g5 g4 g3 g2 g1 g0}} {
        box values [expr {$x - 0.2}]um ${spine_bottom}um [expr {$x + 0.2}]um [expr {$spine_bottom + 0.4}]um
        label $net c metal2
        port make
    }
}

close $sources

select top cell
puts "tg_dac: $ncols x $nrows sites, [format %.2f $array_w] x [format %.2f $array_h] um"
gds write $out.gds
quit -noprompt
