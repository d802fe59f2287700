set pedestal_length 34.0

load sawtooth -silent
snap internal

proc grid {v} {return [expr {round($v * 200) / 200.0}]}

# Boxes are set in internal units of 5 nm, which keeps batch runs quiet.
proc rect {layer x0 y0 x1 y1} {
    box values [expr {round(min($x0, $x1) * 200)}] [expr {round(min($y0, $y1) * 200)}] \
        [expr {round(max($x0, $x1) * 200)}] [expr {round(max($y0, $y1) * 200)}]
    paint $layer
}

proc via1 {x y {along v}} {
    if {$along eq "v"} {set hx 0.13; set hy 0.16} else {set hx 0.16; set hy 0.13}
    rect m1 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# a kit generator, moved so that its origin lands on x y
proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set dx [expr {($x * 200 - ([lindex $b 0] + [lindex $b 2]) / 2.0) / 200.0}]
    set dy [expr {($y * 200 - ([lindex $b 1] + [lindex $b 3]) / 2.0) / 200.0}]
    if {$dx != 0} {move e [grid $dx]um}
    if {$dy != 0} {move n [grid $dy]um}
    select clear
}

# stubs: m2 from a device pin to the m3 track of its net in the channel
set stubs {}
set reach {}
proc stub {net x y {jog 0} {along v}} {
    global stubs
    via1 $x $y $along
    if {$jog != 0} {
        set end [expr {$x + $jog + ($jog > 0 ? 0.07 : -0.07)}]
        rect m2 $x [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    }
    lappend stubs [list $net [expr {$x + $jog}] $y]
}

# MOS in a row: P row hangs from the vdd bar, N row from the vss bar.
# Gate contacts face the channel, and the guard ring carries metal on all sides.
set cursor(P) 0
set cursor(N) 0
proc mos {name device row w l nf {overlap 1}} {
    global cursor bar dev
    set he [expr {$l / 2.0}]
    if {$nf > 1 && $he < 0.0925} {set he 0.095}
    set reach [expr {$he + 0.145}]
    set fw [expr {2 * $he + 0.58}]
    set dx [expr {$overlap ? 2 * $reach : $fw + 0.28}]
    set rw [expr {(($nf - 1) * $dx + $fw + 0.85) / 2}]
    set both [expr {$nf > 1 && $l < 0.26}]
    if {$both} {
        set gtp 0.275
        set rh [grid [expr {($w + 2 * ($gtp + 0.165) + 0.69) / 2}]]
        set y [expr {$bar(N) - $rh}]
        set yd $y
        set yg [expr {$yd + $w / 2.0 + $gtp}]
        set contacts {}
    } elseif {$row eq "P"} {
        set gtp 0.32
        set rh [grid [expr {($w + 0.13 + $gtp + 0.165 + 0.69) / 2}]]
        set y [expr {$bar(P) + $rh}]
        set yd [expr {$y + 0.18}]
        set yg [expr {$yd - $w / 2.0 - $gtp}]
        set contacts {topc 0 botc 1}
    } else {
        set gtp 0.275
        set rh [grid [expr {($w + 0.13 + $gtp + 0.165 + 0.69) / 2}]]
        set y [expr {$bar(N) - $rh}]
        set yd [expr {$y - 0.155}]
        set yg [expr {$yd + $w / 2.0 + $gtp}]
        set contacts {topc 1 botc 0}
    }
    set x [expr {$cursor($row) + $rw}]
    set cursor($row) [expr {$x + $rw + 0.5}]
    place $name $device $x $y w $w l $l nf $nf doverlap $overlap {*}$contacts viagt 100 viagb 100
    set fingers {}
    set columns {}
    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$x + ($k - ($nf - 1) / 2.0) * $dx}]
        lappend fingers $xf
        lappend columns [expr {$xf - $reach}] [expr {$xf + $reach}]
    }
    if {$overlap} {
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [expr {$x + ($k - $nf / 2.0) * $dx}]
        }
    }
    set dev($name) [dict create row $row x $x y $y yd $yd yg $yg w $w rh $rh rw $rw \
        fingers $fingers columns $columns]
}

proc get {name key} {global dev; return [dict get $dev($name) $key]}

# a source or dummy column joined to the ring on its far side
proc column_rail {name k} {
    set xc [lindex [get $name columns] $k]
    set y [get $name y]
    set rh [get $name rh]
    if {[get $name row] eq "P"} {
        rect m1 [expr {$xc - 0.115}] [get $name yd] [expr {$xc + 0.115}] [expr {$y + $rh}]
    } else {
        rect m1 [expr {$xc - 0.115}] [get $name yd] [expr {$xc + 0.115}] [expr {$y - $rh}]
    }
}

# a dummy gate joined to the ring on the channel side
proc gate_rail {name k} {
    set xf [lindex [get $name fingers] $k]
    set y [get $name y]
    set rh [get $name rh]
    if {[get $name row] eq "P"} {
        rect m1 [expr {$xf - 0.1}] [get $name yg] [expr {$xf + 0.1}] [expr {$y - $rh}]
    } else {
        rect m1 [expr {$xf - 0.1}] [get $name yg] [expr {$xf + 0.1}] [expr {$y + $rh}]
    }
}

proc column {name k net {jog 0}} {
    stub $net [lindex [get $name columns] $k] [get $name yd] $jog
}

proc gate {name k net} {
    stub $net [lindex [get $name fingers] $k] [get $name yg] 0 h
}

# a finger pattern: d dummy, else a list of gate, left column and right column nets
proc array_pins {name pattern} {
    set k 0
    foreach finger $pattern {
        if {$finger eq "d"} {
            column_rail $name [expr {2 * $k}]
            column_rail $name [expr {2 * $k + 1}]
            gate_rail $name $k
        } else {
            lassign $finger g left right
            gate $name $k $g
            foreach net [list $left $right] side {0 1} {
                if {$net in {vdd vss}} {
                    column_rail $name [expr {2 * $k + $side}]
                } else {
                    column $name [expr {2 * $k + $side}] $net
                }
            }
        }
        incr k
    }
}

# a short-channel gate: source on the rail, drain jogged out past the gate contact
proc logic {name device row w net_gate net_drain} {
    mos $name $device $row $w 0.15 1
    column_rail $name 0
    column $name 1 $net_drain 0.6
    gate $name 0 $net_gate
}

set bar(P) 0.0
set tracks {
    nbias tail ib3 steer ib2 cascode sink threshold tap trip tripb ramp v0 reset resetb
    request hold_source hold bias_ok clk decision stage mirror request_series quiet_well
}
set pitch 0.8
set bar(N) [expr {$bar(P) - 1.1 - $pitch * ([llength $tracks] - 1) - 1.1}]
set index 0
foreach net $tracks {
    set track($net) [expr {$bar(P) - 1.1 - $pitch * $index}]
    incr index
}

# hold capacitor and the long resistors at the left end of the N row
set cursor(N) 12.0
set rw_pedestal 1.99
set x_pedestal [expr {$cursor(N) + $rw_pedestal}]
set y_pedestal [expr {$bar(N) - $pedestal_length / 2.0 - 2.645}]
place xpedestal sky130_fd_pr__res_high_po_2p85 $x_pedestal $y_pedestal l $pedestal_length \
    viagt 100 viagb 100
set head [expr {$pedestal_length / 2.0 + 1.0}]
stub v0 $x_pedestal [expr {$y_pedestal + $head}]
rect m1 [expr {$x_pedestal - 1.0}] [expr {$y_pedestal - $head}] [expr {$x_pedestal + 1.0}] \
    [expr {$y_pedestal - $pedestal_length / 2.0 - 2.645}]

set x_hold_cap [expr {$x_pedestal - $rw_pedestal - 0.5 - 4.43}]
set y_hold_cap [expr {$bar(N) - 3.7 - 3.0}]
place xhold_cap sky130_fd_pr__cap_mim_m3_1 $x_hold_cap $y_hold_cap w 7 l 7
set x_hold_ground [expr {$x_hold_cap + 3.6}]
via2 $x_hold_ground $y_hold_cap
rect m2 [expr {$x_hold_ground - 0.14}] $y_hold_cap [expr {$x_hold_ground + 0.14}] $bar(N)
via1 $x_hold_ground $bar(N)
set x_hold_via [expr {$x_hold_cap - 1.0}]
rect m4 [expr {$x_hold_via - 0.2}] [expr {$y_hold_cap + 3.0}] [expr {$x_hold_via + 0.2}] $track(hold)
via3 $x_hold_via $track(hold)
lappend reach [list hold $x_hold_via]

# well filter left of the hold capacitor: the resistor's top end takes vdd from the P bar by m2
set well_length 34.0
set x_well_res [expr {$x_hold_cap - 3.6 - 1.5 - 0.74}]
set y_well_res [expr {$bar(N) - $well_length / 2.0 - 2.645}]
place xwell_resistor sky130_fd_pr__res_high_po_0p35 $x_well_res $y_well_res l $well_length \
    viagt 100 viagb 100
set y_well_top [expr {$y_well_res + $well_length / 2.0 + 1.0}]
via1 $x_well_res $y_well_top
via1 $x_well_res [expr {$bar(P) - 0.15}]
rect m2 [expr {$x_well_res - 0.14}] $y_well_top [expr {$x_well_res + 0.14}] [expr {$bar(P) - 0.15}]
stub quiet_well $x_well_res [expr {$y_well_res - $well_length / 2.0 - 1.0}] -1.2

set x_well_cap [expr {$x_well_res - 0.74 - 2.0 - 16.0}]
set y_well_cap [expr {$bar(N) - 3.7 - 15.0}]
place xwell_cap sky130_fd_pr__cap_mim_m3_1 $x_well_cap $y_well_cap w 30 l 30
set x_well_ground [expr {$x_well_cap + 15.6}]
via2 $x_well_ground $y_well_cap
rect m2 [expr {$x_well_ground - 0.14}] $y_well_cap [expr {$x_well_ground + 0.14}] $bar(N)
via1 $x_well_ground $bar(N)
set x_well_via [expr {$x_well_cap - 1.0}]
rect m4 [expr {$x_well_via - 0.2}] [expr {$y_well_cap + 14.0}] [expr {$x_well_via + 0.2}] \
    $track(quiet_well)
via3 $x_well_via $track(quiet_well)
lappend reach [list quiet_well $x_well_via]

set cursor(N) [expr {$x_pedestal + $rw_pedestal + 0.5}]
set x_hold_res [expr {$cursor(N) + 0.74}]
set y_hold_res [expr {$bar(N) - 13.0 - 2.645}]
place xhold_resistor sky130_fd_pr__res_high_po_0p35 $x_hold_res $y_hold_res l 26 \
    viagt 100 viagb 100
stub hold_source $x_hold_res [expr {$y_hold_res + 14.0}]
stub hold $x_hold_res [expr {$y_hold_res - 14.0}] 1.3
set cursor(N) [expr {$x_hold_res + 0.74 + 1.8}]

# hold network, request gate and switch drivers
set cursor(P) $cursor(N)
set x_start_p $cursor(P)
logic xhold_switch sky130_fd_pr__pfet_01v8 P 1 trip hold_source
logic xhold_clear sky130_fd_pr__nfet_01v8 N 1 trip hold
logic xrequest_p1 sky130_fd_pr__pfet_01v8 P 1 hold request
logic xrequest_p2 sky130_fd_pr__pfet_01v8 P 1 bias_ok request
mos xrequest_n1 sky130_fd_pr__nfet_01v8 N 1 0.15 1
column xrequest_n1 0 request_series -0.6
column xrequest_n1 1 request 0.6
gate xrequest_n1 0 hold
logic xrequest_n2 sky130_fd_pr__nfet_01v8 N 1 bias_ok request_series
logic xresetb_p sky130_fd_pr__pfet_01v8 P 2 request resetb
logic xresetb_n sky130_fd_pr__nfet_01v8 N 1 request resetb
logic xreset_p sky130_fd_pr__pfet_01v8 P 2 resetb reset
logic xreset_n sky130_fd_pr__nfet_01v8 N 1 resetb reset
logic xclk_p sky130_fd_pr__pfet_01v8 P 4 resetb clk
logic xclk_n sky130_fd_pr__nfet_01v8 N 2 resetb clk

# integrator bias and cascode
mos xintegrator_m1 sky130_fd_pr__pfet_01v8_lvt P 5 2 1
column_rail xintegrator_m1 0
column xintegrator_m1 1 sink
gate xintegrator_m1 0 nbias
mos xintegrator_m4 sky130_fd_pr__pfet_01v8_lvt P 1 6 1
column_rail xintegrator_m4 0
column xintegrator_m4 1 cascode
gate xintegrator_m4 0 cascode
mos xintegrator_m5 sky130_fd_pr__pfet_01v8_lvt P 4 1 2
column xintegrator_m5 0 steer
column xintegrator_m5 1 ib3
column xintegrator_m5 2 steer
gate xintegrator_m5 0 cascode
gate xintegrator_m5 1 cascode
mos xintegrator_m2 sky130_fd_pr__nfet_01v8_lvt N 2 2 1
column_rail xintegrator_m2 0
column xintegrator_m2 1 sink
gate xintegrator_m2 0 sink
mos xintegrator_m3 sky130_fd_pr__nfet_01v8_lvt N 2 2 1
column_rail xintegrator_m3 0
column xintegrator_m3 1 cascode
gate xintegrator_m3 0 sink

# Schmitt trigger bias, second stage and inverters
mos xschmitt_m1 sky130_fd_pr__pfet_01v8_lvt P 10 2 2
column xschmitt_m1 0 nbias
column_rail xschmitt_m1 1
column xschmitt_m1 2 nbias
gate xschmitt_m1 0 nbias
gate xschmitt_m1 1 nbias
mos xschmitt_m2 sky130_fd_pr__pfet_01v8_lvt P 10 2 3
foreach k {0 2} {column xschmitt_m2 $k tail}
foreach k {1 3} {column_rail xschmitt_m2 $k}
foreach k {0 1 2} {gate xschmitt_m2 $k nbias}
mos xschmitt_m7 sky130_fd_pr__pfet_01v8_lvt P 10 2 1
column_rail xschmitt_m7 0
column xschmitt_m7 1 decision
gate xschmitt_m7 0 nbias
set cursor(N) [expr {$cursor(N) + 0.6}]
mos xschmitt_m8 sky130_fd_pr__nfet_01v8_lvt N 1 0.5 1
column_rail xschmitt_m8 0
column xschmitt_m8 1 decision
gate xschmitt_m8 0 stage
logic xschmitt_m9 sky130_fd_pr__pfet_01v8 P 0.5 decision tripb
logic xschmitt_m10 sky130_fd_pr__nfet_01v8 N 1 decision tripb
logic xschmitt_m11 sky130_fd_pr__pfet_01v8 P 2 tripb trip
logic xschmitt_m12 sky130_fd_pr__nfet_01v8 N 1 tripb trip

# OTA1 loads M5 and M6, mirrored between dummies
set cursor(N) [expr {$cursor(N) + 1.0}]
mos xschmitt_m56 sky130_fd_pr__nfet_01v8_lvt N 3 2 4 0
array_pins xschmitt_m56 {d {mirror mirror vss} {mirror vss stage} d}

# R2: sixteen units in one row with a dummy at each end, tapped four units above v0
set cursor(N) [expr {$cursor(N) + 1.0}]
set units 18
set rw_r2 [expr {1.99 + ($units - 1) * 1.665}]
set x_r2 [expr {$cursor(N) + $rw_r2}]
set y_r2 [expr {$bar(N) - 2.11 - 2.645}]
place xschmitt_r2 sky130_fd_pr__res_high_po_2p85 $x_r2 $y_r2 l 4.22 nx $units \
    viagt 100 viagb 100
set cursor(N) [expr {$x_r2 + $rw_r2 + 0.5}]
set top [expr {$y_r2 + 3.1}]
set bottom [expr {$y_r2 - 3.1}]
for {set j 0} {$j < $units} {incr j} {
    set xu($j) [expr {$x_r2 + ($j - ($units - 1) / 2.0) * 3.33}]
}
foreach j [list 0 [expr {$units - 1}]] {
    rect m1 [expr {$xu($j) - 1.0}] $top [expr {$xu($j) + 1.0}] [expr {$y_r2 + 4.755}]
    rect m1 [expr {$xu($j) - 1.0}] $bottom [expr {$xu($j) + 1.0}] [expr {$y_r2 - 4.755}]
}
for {set k 1} {$k < 16} {incr k} {
    set y [expr {$k % 2 ? $bottom : $top}]
    rect m1 $xu($k) [expr {$y - 0.8}] $xu([expr {$k + 1}]) [expr {$y + 0.8}]
}
stub v0 $xu(1) $top
stub tap $xu(4) $top
stub threshold $xu(16) $top

# reset switch beside the ramp capacitor, with its half-size dummy
mos xdummy sky130_fd_pr__nfet_01v8 N 2.25 0.15 1
foreach k {0 1} {via1 [lindex [get xdummy columns] $k] [get xdummy yd]}
rect m2 [lindex [get xdummy columns] 0] [expr {[get xdummy yd] - 0.1}] \
    [lindex [get xdummy columns] 1] [expr {[get xdummy yd] + 0.1}]
column xdummy 1 ramp 0.6
gate xdummy 0 resetb

set cursor(N) [expr {$cursor(N) + 0.4}]
mos xswitch sky130_fd_pr__nfet_01v8 N 2.25 0.15 2
set columns [get xswitch columns]
set fingers [get xswitch fingers]
set y [get xswitch y]
set pad [expr {2.25 / 2 + 0.275}]
rect m1 [expr {[lindex $fingers 0] - 0.1}] [expr {$y - $pad - 0.115}] \
    [expr {[lindex $columns 0] - 0.27}] [expr {$y - $pad + 0.115}]
rect m1 [expr {[lindex $columns 0] - 0.47}] [expr {$y - $pad - 0.115}] \
    [expr {[lindex $columns 0] - 0.27}] [expr {$y + $pad + 0.115}]
rect m1 [expr {[lindex $columns 0] - 0.47}] [expr {$y + $pad - 0.115}] \
    [expr {[lindex $fingers 1] + 0.1}] [expr {$y + $pad + 0.115}]
stub reset [lindex $fingers 1] [expr {$y + $pad}] 0 h
foreach k {0 2} {via1 [lindex $columns $k] [expr {$y + 0.4}]}
rect m2 [lindex $columns 0] [expr {$y + 0.3}] [lindex $columns 2] [expr {$y + 0.5}]
stub ramp [lindex $columns 2] [expr {$y + 0.4}] 0.6
stub v0 [lindex $columns 1] [expr {$y - 0.5}] 1.5

set x_rows $cursor(N)

# the matched P arrays end over the switch, next to the ramp capacitor
set cursor(P) [expr {max($cursor(P), $x_rows - 40.6)}]

# OTA2 steering pair and OTA1 input pair share a well of their own, on quiet_well
set well_gap 2.0
set cursor(P) [expr {$cursor(P) + $well_gap}]
set x_quiet_left $cursor(P)

# OTA2 steering pair M13 and M14, common centroid between dummies
mos xschmitt_m1314 sky130_fd_pr__pfet_01v8_lvt P 5 0.5 6 0
array_pins xschmitt_m1314 {
    d {trip ib2 threshold} {tripb ib2 tap} {tripb tap ib2} {trip threshold ib2} d
}

# OTA1 input pair M3 (threshold) and M4 (ramp), ABBAABBA between dummies
mos xschmitt_m34 sky130_fd_pr__pfet_01v8_lvt P 4 1 10 0
array_pins xschmitt_m34 {
    d {threshold tail mirror} {ramp tail stage} {ramp tail stage} {threshold tail mirror}
    {threshold mirror tail} {ramp stage tail} {ramp stage tail} {threshold mirror tail} d
}
set x_quiet_right [expr {$cursor(P) - 0.5}]
set cursor(P) [expr {$cursor(P) + $well_gap}]
stub quiet_well [lindex [get xschmitt_m1314 fingers] 0] [expr {$bar(P) - 0.15}]

# OTA3 pair M6 (ramp) and M7 (v0) between dummies
mos xintegrator_m67 sky130_fd_pr__pfet_01v8_lvt P 2 0.5 4 0
array_pins xintegrator_m67 {d {reset steer ramp} {resetb v0 steer} d}
set x_rows [expr {max($x_rows, $cursor(P))}]

# ramp capacitor: four units, bottom plates merged on v0, top plates joined above
set x_ramp [expr {$x_rows + 2.0 + 27.31}]
set y_caps [expr {($bar(P) + $bar(N)) / 2.0}]
proc cap_array {name x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y w 24.85 l 24.85 nx 2 ny 2
    rect m3 [expr {$x - 27.31}] [expr {$y - 25.85}] [expr {$x + 27.31}] [expr {$y + 25.85}]
    foreach piece {-14.945 12.965} {
        rect m4 [expr {$x + $piece}] [expr {$y + 26.45}] [expr {$x + $piece + 0.52}] [expr {$y + 27.35}]
    }
    rect m4 [expr {$x - 14.945}] [expr {$y + 26.75}] [expr {$x + 13.485}] [expr {$y + 27.35}]
}
cap_array xramp $x_ramp $y_caps
lappend reach [list v0 [expr {$x_ramp - 26.3}]]
set x_ramp_via [expr {$x_ramp - 27.31 - 1.8}]
lappend reach [list ramp $x_ramp_via]
via3 $x_ramp_via $track(ramp)
rect m4 [expr {$x_ramp_via - 0.2}] $track(ramp) [expr {$x_ramp_via + 0.2}] [expr {$y_caps + 27.35}]
rect m4 [expr {$x_ramp_via - 0.2}] [expr {$y_caps + 26.75}] [expr {$x_ramp - 14.0}] [expr {$y_caps + 27.35}]

# v0 decoupling: four units, top plates on v0, bottom plates on vss
set x_decouple [expr {$x_ramp + 2 * 27.31 + 2.0}]
cap_array xdecouple $x_decouple $y_caps
foreach side {1 -1} {
    rect m4 [expr {$x_ramp + 26.79}] [expr {$y_caps + $side * 10.0}] [expr {$x_decouple - 26.0}] \
        [expr {$y_caps + $side * 16.0}]
}
set x_decouple_via [expr {$x_decouple - 0.3}]
via2 $x_decouple_via $bar(N)
via1 $x_decouple_via $bar(N)

# channel: one m3 track a net, m2 stubs from the pins
set clash 0
foreach a $stubs {
    lassign $a net x y
    foreach b $stubs {
        lassign $b other xo yo
        if {$other eq $net || abs($xo - $x) >= 0.35} continue
        set low [expr {min($y, $track($net))}]
        set high [expr {max($y, $track($net))}]
        if {max($yo, $track($other)) > $low && min($yo, $track($other)) < $high} {
            puts "CLASH $net $x $y with $other $xo $yo"
            incr clash
        }
    }
}
# Stubs of one net that land closer than a via pitch share one via.
foreach a $stubs {
    lassign $a net x y
    set yt $track($net)
    rect m2 [expr {$x - 0.07}] [expr {$y + ($y > $yt ? 0.1 : -0.1)}] [expr {$x + 0.07}] $yt
    set near {}
    foreach v [array names landed $net,*] {
        if {abs($landed($v) - $x) < 0.42} {set near $landed($v)}
    }
    if {$near eq ""} {
        via2 $x $yt
        set landed($net,$x) $x
    } else {
        rect m2 [expr {min($x, $near) - 0.14}] [expr {$yt - 0.19}] [expr {max($x, $near) + 0.14}] \
            [expr {$yt + 0.19}]
    }
    lappend reach [list $net $x]
}
foreach net $tracks {
    set xs {}
    foreach r $reach {
        if {[lindex $r 0] eq $net} {lappend xs [lindex $r 1]}
    }
    set left($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    rect m3 $left($net) [expr {$track($net) - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] \
        [expr {$track($net) + 0.2}]
}

# supply bars along the rings on the channel side
set gap [expr {$well_gap / 2.0}]
rect m1 [expr {$x_well_res - 0.3}] [expr {$bar(P) - 0.4}] [expr {$x_quiet_left - $gap}] [expr {$bar(P) + 0.115}]
rect m1 $x_quiet_left [expr {$bar(P) - 0.4}] $x_quiet_right [expr {$bar(P) + 0.115}]
rect m1 [expr {$x_quiet_right + $gap}] [expr {$bar(P) - 0.4}] [expr {$cursor(P) - 0.5}] [expr {$bar(P) + 0.115}]
# vdd crosses the quiet segment on m3, in the gaps between the wells
set y_jump [expr {$bar(P) - 0.15}]
foreach x [list [expr {$x_quiet_left - $gap - 0.3}] [expr {$x_quiet_right + $gap + 0.3}]] {
    via1 $x $y_jump h
    via2 $x $y_jump
}
rect m3 [expr {$x_quiet_left - $gap - 0.47}] [expr {$y_jump - 0.19}] [expr {$x_quiet_right + $gap + 0.47}] \
    [expr {$y_jump + 0.19}]
rect m1 [expr {$x_well_ground - 0.2}] [expr {$bar(N) - 0.115}] [expr {$x_decouple_via + 0.2}] \
    [expr {$bar(N) + 0.4}]

# ports
proc port_label {name layer x y index} {
    set x [expr {round($x * 200)}]
    set y [expr {round($y * 200)}]
    box values $x $y $x $y
    label $name c $layer
    port make $index
}
port_label vdd m1 [expr {$x_start_p + 0.5}] [expr {$bar(P) - 0.15}] 1
port_label vss m1 [expr {$x_pedestal}] [expr {$bar(N) + 0.15}] 2
set index 3
foreach net {ib2 ib3 nbias bias_ok ramp v0 clk threshold} {
    port_label $net m3 [expr {$left($net) + 0.1}] $track($net) $index
    incr index
}

puts "quiet well from $x_quiet_left to $x_quiet_right, rows end at $x_rows, P row from $x_start_p to $cursor(P), N row to $cursor(N), clashes $clash"
select top cell
gds write sawtooth
quit -noprompt
