# ============================================================================
# preamp.tcl  preamplifier drawn from the kit's device generators
# ============================================================================
# magic -dnull -noconsole -rcfile sky130A.magicrc layout/preamp.tcl, run in
# build/layout/preamp; writes ../preamp.gds. Units are um, x = 0 is the axis.

drc off
load preamp -silent

# ---------------------------------------------------------------- helpers

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Generates one device and places its own origin at (x, y).
proc place {kind name x y {flip 0} args} {
    set parameters [sky130::${kind}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    box 0 0 0 0
    magic::gencell sky130::$kind $name {*}$parameters
    set def [instance list celldef $name]
    select cell $name
    delete
    if {$flip} {
        getcell $def h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# a square of the given half side about (x, y)
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1   $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.19
    square metal3 $x $y 0.17
    square via2   $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.2
    square metal4 $x $y 0.2
    square via3   $x $y 0.16
}

proc mcon {x y} {
    square metal1 $x $y 0.16
    square viali  $x $y 0.085
}

proc hwire {layer x1 x2 y {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.32}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vertical metal1 stub from a device terminal to a metal2 track.
proc stub {x y_from y_to {width 0.23}} {
    vwire metal1 $x $y_from $y_to $width
    via1 $x $y_to
}

# Two metal2 tracks that swap at the axis. The first net runs upper left and
# lower right, the second lower left and upper right, so each is the other's
# mirror. Where a metal1 wire runs down the axis the first net's jog is on li.
proc crossing {y_low y_high x_end_first x_end_second x_inner {jog metal1}} {
    hwire metal2 $x_end_first -0.34 $y_high
    via1 -0.5 $y_high
    vwire metal1 -0.5 $y_low $y_high 0.26
    if {$jog eq "locali"} {
        mcon -0.5 $y_low
        hwire locali -0.63 0.63 $y_low 0.33
        mcon 0.5 $y_low
    } else {
        hwire metal1 -0.63 0.63 $y_low 0.26
    }
    via1 0.5 $y_low
    hwire metal2 0.34 $x_inner $y_low

    hwire metal2 [expr {-$x_inner}] 0.13 $y_low
    vwire metal2 0 $y_low $y_high 0.26
    hwire metal2 -0.13 $x_end_second $y_high
}

proc port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ---------------------------------------------------------------- plan
# Rows from the bottom: tail units, input tracks, pair, drain and output
# tracks, cascodes, loads, MIMs. Track pitch 0.8 um, but the output pair
# is 1.4 um apart and so are the lines under the MIMs, to keep the wiring
# between outp and outn small beside the band-limit capacitance.

set y_nbias    0.6
set y_tailrow  2.3
set y_tail2    3.7
set y_vss      4.5
set y_in_low   5.5
set y_in_high  6.3
set y_pair     9.6
set y_tail     13.1
set y_d_low    13.9
set y_d_high   14.7
set y_o_low    15.5
set y_o_high   16.9
set y_casc     18.0
set y_res      45.28
set y_tap      21.8
set y_link     69.5
set y_mim      74.6
set y_line_p   71.8
set y_line_n   70.4
set y_dline    70.85

set x_out      16.0
set x_drain    16.8
set ring_x     22.8
set ring_bottom -0.6
set ring_top   78.8

# Pair and cascode units in the order ABBA BAAB: A is xm1 and xmcn (dn,
# outn), B is xm2 and xmcp (dp, outp).
set pitch 3.5
set order {A B B A B A A B}

# ---------------------------------------------------------------- input pair
# Each letter is one unit of two 5 um fingers around a shared drain.
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i - 3.5) * $pitch}]
    set letter [lindex $order $i]
    set device [expr {$letter eq "A" ? "xm1" : "xm2"}]
    place sky130_fd_pr__nfet_01v8_lvt ${device}_$i $x $y_pair 0 \
        w 5 l 1 nf 2 guard 0 topc 0 botc 1
    set left [expr {$x < 0}]

    # gates: one bar under both fingers
    rect metal1 [expr {$x - 1.125}] [expr {$y_pair - 2.735}] [expr {$x + 1.125}] [expr {$y_pair - 2.505}]
    set high [expr {($letter eq "A") == $left}]
    stub $x [expr {$y_pair - 2.6}] [expr {$high ? $y_in_high : $y_in_low}] 0.26

    # sources to the tail track
    foreach side {-1.29 1.29} {
        stub [expr {$x + $side}] [expr {$y_pair + 2.5}] $y_tail
    }

    # drain to its track
    stub $x [expr {$y_pair + 2.5}] [expr {$high ? $y_d_high : $y_d_low}]
}

# end dummies, every terminal on VSS
foreach side {-1 1} {
    set x [expr {$side * 15.25}]
    place sky130_fd_pr__nfet_01v8_lvt xmdummy_pair_$side $x $y_pair 0 \
        w 5 l 1 nf 1 guard 0 topc 0 botc 1
    rect metal1 [expr {$x - 0.76}] [expr {$y_pair - 2.735}] [expr {$x + 0.76}] [expr {$y_pair + 2.655}]
    if {$side < 0} {
        hwire metal1 [expr {-$ring_x}] $x $y_pair 0.4
    } else {
        hwire metal1 $x $ring_x $y_pair 0.4
    }
}

# ---------------------------------------------------------------- cascodes
# Same letters over the pair, one 1.25 um finger a unit, gate on VDDA. The
# right half is flipped, so that its sources also face the axis.
for {set i 0} {$i < 8} {incr i} {
    set x [expr {($i - 3.5) * $pitch}]
    set letter [lindex $order $i]
    set device [expr {$letter eq "A" ? "xmcn" : "xmcp"}]
    set left [expr {$x < 0}]
    place sky130_fd_pr__nfet_01v8 ${device}_$i $x $y_casc [expr {!$left}] \
        w 1.25 l 0.5 nf 1 guard 0 topc 1 botc 0
    set high [expr {($letter eq "A") == $left}]
    set outward [expr {$left ? -1 : 1}]

    set y_drain [expr {$high ? $y_d_high : $y_d_low}]
    stub [expr {$x - $outward * 0.395}] [expr {$y_casc - 0.6}] $y_drain

    # the pair's drain lands beside this source on the same track
    hwire metal1 [expr {$x - $outward * 0.395}] $x $y_drain
    stub [expr {$x + $outward * 0.395}] [expr {$y_casc - 0.6}] [expr {$high ? $y_o_high : $y_o_low}]
}
rect metal1 -13.0 [expr {$y_casc + 0.63}] 13.0 [expr {$y_casc + 1.4}]

foreach side {-1 1} {
    set x [expr {$side * 14.4}]
    place sky130_fd_pr__nfet_01v8 xmdummy_casc_$side $x $y_casc 0 \
        w 1.25 l 0.5 nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$x - 0.51}] [expr {$y_casc - 0.78}] [expr {$x + 0.51}] [expr {$y_casc + 0.86}]
    if {$side < 0} {
        hwire metal1 [expr {-$ring_x}] $x $y_casc 0.4
    } else {
        hwire metal1 $x $ring_x $y_casc 0.4
    }
}

# ---------------------------------------------------------------- tracks
# inp and inn, dn and dp, outn and outp
crossing $y_in_low $y_in_high -16.0 16.0 12.55 locali
crossing $y_d_low  $y_d_high  [expr {-$x_drain}] $x_drain 13.25
crossing $y_o_low  $y_o_high  [expr {-$x_out}] $x_out 13.25
hwire metal2 -13.75 13.75 $y_tail

# tail on the axis, down to the tail units
vwire metal1 0 $y_tail2 $y_tail 0.26
via1 0 $y_tail
via1 0 $y_tail2

# ---------------------------------------------------------------- tail units
# Ten mirror units of the bias cell, one row with a dummy at each end.
set tail_pitch 3.4
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * $tail_pitch}]
    place sky130_fd_pr__nfet_01v8 xmt$k $x $y_tailrow 0 \
        w 1 l 2 nf 1 guard 0 topc 0 botc 1
    stub [expr {$x - 1.145}] [expr {$y_tailrow + 0.5}] $y_vss
    stub [expr {$x + 1.145}] [expr {$y_tailrow + 0.5}] $y_tail2
    stub $x [expr {$y_tailrow - 0.6}] $y_nbias 0.26
}
hwire metal2 -16.65 16.65 $y_tail2

foreach side {-1 1} {
    set x [expr {$side * 18.5}]
    place sky130_fd_pr__nfet_01v8 xmdummy_tail_$side $x $y_tailrow 0 \
        w 1 l 2 nf 1 guard 0 topc 0 botc 1
    rect metal1 [expr {$x - 1.26}] [expr {$y_tailrow - 0.735}] [expr {$x + 1.26}] [expr {$y_tailrow + 0.655}]
    stub $x [expr {$y_tailrow + 0.6}] $y_vss 0.26
}

# power-down device beside the row: drain on nbias, source to the ring
set x_pd 21.2
place sky130_fd_pr__nfet_01v8 xmpd $x_pd $y_tailrow 0 \
    w 0.42 l 1 nf 1 guard 0 topc 1 botc 0
stub [expr {$x_pd - 0.645}] [expr {$y_tailrow - 0.3}] $y_nbias
hwire metal1 [expr {$x_pd + 0.53}] $ring_x [expr {$y_tailrow - 0.15}] 0.4
vwire metal1 $x_pd [expr {$y_tailrow + 0.3}] 5.3 0.3
hwire metal2 -16.0 [expr {$x_pd - 0.645}] $y_nbias
hwire metal2 [expr {-$ring_x}] $ring_x $y_vss
via1 [expr {-$ring_x}] $y_vss
via1 $ring_x $y_vss

# ---------------------------------------------------------------- loads
# The bars run dummy, N, P, P, N, dummy. Each load is two 45 um halves in
# series, joined at the top, with VDDA and its output at the bottom.
set res_pitch 1.5
set res_roles {dummy n_out p_vdda p_out n_vdda dummy}
set y_res_low  [expr {$y_res - 24.55}]
set y_res_high [expr {$y_res + 24.55}]
for {set k 0} {$k < 6} {incr k} {
    set x [expr {($k - 2.5) * $res_pitch}]
    set role [lindex $res_roles $k]
    set name [expr {$role eq "dummy" ? "xrdummy_$k" : ([string index $role 0] eq "n" ? "xrln_$k" : "xrlp_$k")}]
    place sky130_fd_pr__res_high_po_0p35 $name $x $y_res 0 l 45 guard 0
    switch $role {
        dummy {
            set outer [expr {$x < 0 ? -$ring_x : $ring_x}]
            hwire metal1 $x $outer [expr {$y_res_low + 0.4}] 0.4
            hwire metal1 $x $outer [expr {$y_res_high - 1.8}] 0.4
        }
        n_vdda - p_vdda {
            vwire metal1 $x [expr {$y_casc + 1.2}] [expr {$y_res_low + 0.3}] 0.25
        }
        n_out - p_out {
            via1 $x $y_tap
        }
    }
}
hwire metal2 [expr {-$x_out}] -2.25 $y_tap
hwire metal2 0.75 $x_out $y_tap

# links: P on metal1 between the inner bars, N on metal2 over them
rect metal1 -0.875 [expr {$y_res_high - 1.2}] 0.875 [expr {$y_res_high - 0.8}]
via1 -2.25 $y_link
via1 2.25 $y_link
hwire metal2 -2.25 2.25 $y_link

# output and drain risers
vwire metal2 [expr {-$x_out}] [expr {$y_o_high - 0.16}] [expr {$y_line_n + 0.16}]
vwire metal2 $x_out [expr {$y_o_high - 0.16}] [expr {$y_line_p + 0.16}]
vwire metal2 [expr {-$x_drain}] [expr {$y_d_high - 0.16}] [expr {$y_dline + 0.19}]
vwire metal2 $x_drain [expr {$y_d_high - 0.16}] [expr {$y_dline + 0.19}]

# ---------------------------------------------------------------- capacitors
# Band limit as two half MIMs in opposite directions (top plate first):
# xcbw1 outp over outn on the left, xcbw2 outn over outp on the right.
set x_bw 3.0
set x_cd 9.5
place sky130_fd_pr__cap_mim_m3_1 xcbw1 [expr {-$x_bw}] $y_mim 0 w 2.21 l 2.21
place sky130_fd_pr__cap_mim_m3_1 xcbw2 $x_bw $y_mim 1 w 2.21 l 2.21
place sky130_fd_pr__cap_mim_m3_1 xcdn [expr {-$x_cd}] $y_mim 0 w 4 l 4
place sky130_fd_pr__cap_mim_m3_1 xcdp $x_cd $y_mim 1 w 4 l 4

hwire metal2 [expr {-$x_out}] [expr {$x_bw + 1.1}] $y_line_n
hwire metal2 [expr {-$x_bw - 1.1}] $x_out $y_line_p

foreach side {-1 1} {
    # bottom plate tab, down to the near line
    set x_tab [expr {$side * ($x_bw - 1.3)}]
    set y_tab [expr {$side < 0 ? $y_line_n : $y_line_p}]
    rect metal3 [expr {$x_tab - 0.3}] [expr {$y_tab - 0.3}] [expr {$x_tab + 0.3}] [expr {$y_mim - 1.2}]
    via2 $x_tab $y_tab

    # top plate strap to an island 1.34 um clear of the capacitor
    set x_island [expr {$side * ($x_bw + 0.95)}]
    set y_far [expr {$side < 0 ? $y_line_p : $y_line_n}]
    rect metal4 [expr {$x_island - 0.25}] [expr {$y_line_p - 0.25}] [expr {$x_island + 0.25}] [expr {$y_mim - 0.5}]
    via3 $x_island $y_line_p
    rect metal3 [expr {$x_island - 0.35}] [expr {min($y_far, $y_line_p) - 0.35}] [expr {$x_island + 0.35}] [expr {$y_line_p + 0.3}]
    via2 $x_island $y_far

    # pair-drain MIM: top plate from the drain riser, bottom plate to the ring
    set x_riser [expr {$side * $x_drain}]
    set x_top [expr {$side * ($x_cd + 1.75)}]
    via2 $x_riser $y_dline
    hwire metal3 $x_riser $x_top $y_dline 0.5
    via3 $x_top $y_dline
    rect metal4 [expr {$x_top - 0.25}] [expr {$y_dline - 0.25}] [expr {$x_top + 0.25}] [expr {$y_mim - 1.0}]
    set x_vss [expr {$side * $x_cd}]
    rect metal3 [expr {$x_vss - 0.3}] [expr {$y_mim + 2.0}] [expr {$x_vss + 0.3}] [expr {$ring_top + 0.2}]
    via2 $x_vss $ring_top
    via1 $x_vss $ring_top
}

# ---------------------------------------------------------------- guard ring
# One substrate ring on VSS: tap, li and metal1.
proc ring_side {x1 y1 x2 y2} {
    rect psd [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect locali [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect metal1 [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect psc [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect viali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
}
ring_side [expr {-$ring_x}] $ring_bottom $ring_x $ring_bottom
ring_side [expr {-$ring_x}] $ring_top $ring_x $ring_top
ring_side [expr {-$ring_x}] $ring_bottom [expr {-$ring_x}] $ring_top
ring_side $ring_x $ring_bottom $ring_x $ring_top

# A second tap across the cell above the cascodes keeps every n-diffusion
# within 15 um of a tap (LU.2); it joins the ring on li.
set y_strap 19.6
rect psd [expr {-$ring_x}] [expr {$y_strap - 0.25}] $ring_x [expr {$y_strap + 0.25}]
rect locali [expr {-$ring_x}] [expr {$y_strap - 0.2}] $ring_x [expr {$y_strap + 0.2}]
rect psc [expr {-$ring_x}] [expr {$y_strap - 0.085}] $ring_x [expr {$y_strap + 0.085}]

# ---------------------------------------------------------------- ports
port VDDA  metal1 0 [expr {$y_casc + 1.1}]
port VSS   metal1 0 $ring_bottom
port pd    metal1 $x_pd 5.1
port nbias metal2 -15.8 $y_nbias
port inp   metal2 -15.8 $y_in_high
port inn   metal2 15.8 $y_in_high
port outn  metal2 [expr {-$x_out}] 30.0
port outp  metal2 $x_out 30.0

# ---------------------------------------------------------------- inner nets
# Labels on the tracks give the inner nets their schematic names, so that
# the extraction that benches/matching.py reads names the pairs it compares.
foreach {name y} [list tail $y_tail dn $y_d_high dp $y_d_low] {
    box [um -10.0] [um $y] [um -10.0] [um $y]
    label $name c metal2
}

# ---------------------------------------------------------------- output
select top cell
gds write ../preamp.gds
quit -noprompt
