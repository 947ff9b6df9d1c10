# ============================================================================
# latch.tcl  StrongARM latch drawn from the kit's device generators
# ============================================================================
# layout/layout.mk runs this in build/layout/latch, and it writes
# ../latch.gds. Coordinates are in um. The StrongARM core is mirrored about
# x = 0, and the output latch, mirrored too, sits above it.

file delete -force latch.mag
load latch
units internal
snap internal

# ---------------------------------------------------------------- helpers

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the rectangle and its mirror image about x = 0
proc pair {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# a rectangle from x + a to x + b, in either order
proc span {layer x a b y1 y2} {
    set x1 [expr {$x + $a}]
    set x2 [expr {$x + $b}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts are painted after every wire, because a metal painted later over
# a contact would replace it.
set cuts {}
proc mcon {x y} {
    square locali $x $y 0.25
    square metal1 $x $y 0.29
    lappend ::cuts [list mcon $x $y 0.17]
}
proc via1 {x y} {
    square metal1 $x $y 0.4
    square metal2 $x $y 0.4
    lappend ::cuts [list via1 $x $y 0.26]
}
proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    lappend ::cuts [list via2 $x $y 0.28]
}
proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    lappend ::cuts [list via3 $x $y 0.32]
}

# Each device is generated once per size, then placed by its origin, which
# is the channel centre when both gate contacts are drawn.
set generated {}
proc device {name kind w l x y {orient 0} {nf 1}} {
    set key $kind/$w/$l/$nf
    if {![dict exists $::generated $key]} {
        set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        dict set p viagate 0
        dict set p topc 1
        dict set p botc 1
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${kind}_01v8 scratch {*}$p
        dict set ::generated $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    getcell [dict get $::generated $key] $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc mim {name side x y orient} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $side
    dict set p l $side
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch {*}$p
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# ---------------------------------------------------------------- StrongARM core
# Rows, bottom up: clocked tail, input pair, cross-coupled NMOS, PMOS.
# Left devices carry the p side (dinp, xinp), and each right device is the
# mirror image (h) of its partner. The tail is two 2 um fingers whose shared
# drain lies on the axis.

device xm0  nfet 2   0.5  0.0  0.0  0 2
device xm1  nfet 2.7 0.5 -1.4  2.9
device xm2  nfet 2.7 0.5  1.4  2.9  h
device xm3  nfet 1   0.5 -1.4  6.0
device xm4  nfet 1   0.5  1.4  6.0  h
device xm5  pfet 1   0.5 -1.4  8.9
device xm6  pfet 1   0.5  1.4  8.9  h
device xm7  pfet 1   0.5 -1.4 11.1
device xm8  pfet 1   0.5  1.4 11.1  h
device xm9  pfet 1   0.5 -2.9 11.1
device xm10 pfet 1   0.5  2.9 11.1  h

# Band-limit MIMs, top plates toward the axis. capm must clear unrelated
# metal3 by 1.34 um (capm.11), which sets the gap to the top-plate via
# stacks at x = +-3.4 and between the two MIMs of a side.
mim xcdp 2.5 -7.0  5.3  h
mim xcdn 2.5  7.0  5.3  0
mim xcxp 3.5 -7.5  9.9  h
mim xcxn 3.5  7.5  9.9  0

# tail drain to the input pair's sources
rect metal1 -0.115 1.0   0.115 2.0
rect metal1 -1.12  1.55  1.12  2.0

# tail sources to the ring
pair metal1 -0.905 -2.8 -0.675 -1.0

# dinp: input drain, cross-coupled source, precharge drain
pair metal1 -1.91  1.55 -1.68  6.5
pair metal1 -2.62  5.55 -1.68  5.95
pair metal1 -2.62  5.55 -2.39 10.6

# xinp: cross-coupled drains and the precharge drain
pair metal1 -1.12  5.5  -0.89 11.6

# VDDA sources up to the well tap
pair metal1 -1.91  8.4  -1.68 13.4
pair metal1 -3.41 10.6  -3.18 13.4

# Cross-coupled gates: NMOS and PMOS gate joined on li, then crossed to the
# opposite drain on li at two heights. The crossings cannot be mirror images,
# because mirrored wires of the two nets would meet on the axis; in the
# extraction the two sides differ by under 0.01 fF.
pair locali -1.485 6.69 -1.315 8.21
rect locali -1.485 7.1   1.12  7.27
rect locali -1.12  7.6   1.485 7.77
mcon  1.005 7.185
mcon -1.005 7.685

# ---------------------------------------------------------------- inputs
# inp and inn enter on metal2 at the same height from opposite sides.

pair locali -1.525 0.775 -1.275 1.36
mcon -1.4 0.9
mcon  1.4 0.9
via1 -1.4 0.9
via1  1.4 0.9
pair metal2 -5.0 0.75 -1.4 1.05

# ---------------------------------------------------------------- clock
# tail gates on li below the tail, precharge gates on one li bar, joined by
# a metal1 column on each side

rect locali -0.645 -1.36 0.645 -1.19
rect locali -0.1   -1.85 0.1   -1.19
mcon 0 -1.75
via1 0 -1.75
rect metal2 -3.9 -1.9 3.9 -1.6
via1 -3.9 -1.75
via1  3.9 -1.75
pair metal1 -4.05 -1.95 -3.75 12.05
rect locali -4.05 11.79 4.05 11.96
mcon -3.9 11.875
mcon  3.9 11.875

# ---------------------------------------------------------------- MIM taps
# Top plates reach metal2 through a via stack clear of the bottom plate.

foreach y {5.75 9.9} {
    foreach x {-3.4 3.4} {
        via2 $x $y
        via3 $x $y
    }
    pair metal4 -5.4 [expr {$y - 0.25}] -3.15 [expr {$y + 0.25}]
}
via1 -2.5 5.75
via1  2.5 5.75
pair metal2 -3.4 5.6 -2.5 5.9
via1 -1.005 9.9
via1  1.005 9.9
pair metal2 -3.4 9.75 -1.005 10.05

# bottom plates to the ring on metal3
pair metal3 -10.18 -3.4 -9.7 11.85
pair metal3 -9.75 5.3 -9.1 6.2
foreach x {-9.94 9.94} {
    via1 $x -3.1
    via2 $x -3.1
}

# ---------------------------------------------------------------- output latch
# Columns C E A B F D, mirrored about x = 0 like the core, so that xinp and
# xinn reach A and B by mirror-image feeds. Each column holds one PMOS under
# one NMOS with joined gates, except the set and reset pull-downs E and F.
# Internal nets run on metal2 tracks between the rows, and each gate is
# reached by an li stub on its side (-1 left, 1 right), away from its drain.

set yp 14.6
set yn 18.3
set track [dict create xinp 15.6 xinn 15.6 bpi 16.2 bni 16.2 out 16.8 outb 17.4]

#      column  x       side  nfet  Ln    pfet  Lp    gate  drain
set columns {
    C  -4.8    -1    xm19  0.15  xm20  0.5   out   outb
    E  -3.2    -1    xm15  0.5   {}    0     bpi   outb
    A  -1.605   1    xm11  0.15  xm12  0.25  xinp  bpi
    B   1.605  -1    xm13  0.15  xm14  0.25  xinn  bni
    F   3.2     1    xm16  0.5   {}    0     bni   out
    D   4.8     1    xm17  0.15  xm18  0.5   outb  out
}

foreach {column x side nfet ln pfet lp gate drain} $columns {
    set g [dict get $track $gate]
    set d [dict get $track $drain]
    set orient [expr {$side < 0 ? 0 : "h"}]
    set sn [expr {$side * ($ln / 2.0 + 0.145)}]
    device $nfet nfet 0.42 $ln $x $yn $orient
    span metal1 $x [expr {$sn - 0.115}] [expr {$sn + 0.115}] [expr {$yn - 0.21}] 19.2
    if {$pfet ne ""} {
        set sp [expr {$side * ($lp / 2.0 + 0.145)}]
        device $pfet pfet 0.42 $lp $x $yp $orient
        span metal1 $x [expr {$sp - 0.115}] [expr {$sp + 0.115}] 13.0 [expr {$yp + 0.21}]
        span metal1 $x [expr {-$side * 0.105}] [expr {-$side * 0.51}] [expr {$yp - 0.21}] [expr {$yn + 0.21}]
        span locali $x -0.085 0.085 [expr {$yp + 0.4}] [expr {$yn - 0.4}]
    } else {
        span metal1 $x [expr {-$side * 0.28}] [expr {-$side * 0.51}] [expr {$d - 0.2}] [expr {$yn + 0.21}]
        span locali $x -0.085 0.085 [expr {$g - 0.115}] [expr {$yn - 0.4}]
    }
    span locali $x [expr {$side * 0.685}] 0 [expr {$g - 0.115}] [expr {$g + 0.115}]
    mcon [expr {$x + $side * 0.6}] $g
    via1 [expr {$x + $side * 0.6}] $g
    via1 [expr {$x - $side * 0.3}] $d
}

# Feeds. xinp and xinn rise on metal2 straight from their drain columns,
# over their own metal1, to the gates of A and B.
pair metal2 -1.155 9.9 -0.855 15.6

# tracks
#        net   from    to
foreach {net   x1      x2} {
         bpi   -3.8   -1.905
         bni    1.905  3.8
         out   -5.4    4.5
         outb  -4.5    5.4
} {
    set y [dict get $track $net]
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ---------------------------------------------------------------- wells and taps
# One n-well over every PMOS, tapped on VDDA between the core and the output
# latch; a p+ ring around the cell on VSS. The tap's cut rows stop 0.15 um
# short of its ends, because at 0.1 um Magic's cut array broke licon.7.

rect nwell  -3.8 7.9  3.8 13.7
rect nwell  -6.0 13.6 6.0 15.3
rect nsd    -3.6 13.0 3.6 13.4
rect locali -3.6 13.0 3.6 13.4
rect metal1 -5.6 13.0 5.6 13.4
lappend cuts [list nsc  -3.45 13.115 3.45 13.285]
lappend cuts [list mcon -3.45 13.115 3.45 13.285]

foreach {x1 y1 x2 y2} {
    -11.4 -3.4  11.4 -2.8
    -11.4 19.2  11.4 19.8
    -11.4 -3.4 -10.8 19.8
     10.8 -3.4  11.4 19.8
} {
    rect psd    $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.215}]
    set cy1 [expr {$y1 + 0.215}]
    set cx2 [expr {$x2 - 0.215}]
    set cy2 [expr {$y2 - 0.215}]
    lappend cuts [list psc  $cx1 $cy1 $cx2 $cy2]
    lappend cuts [list mcon $cx1 $cy1 $cx2 $cy2]
}

# ---------------------------------------------------------------- contacts

foreach cut $cuts {
    if {[llength $cut] == 4} {
        lassign $cut layer x y side
        square $layer $x $y $side
    } else {
        lassign $cut layer x1 y1 x2 y2
        rect $layer $x1 $y1 $x2 $y2
    }
}

# ---------------------------------------------------------------- ports

foreach {name layer x y} {
    VDDA metal1  0.0  13.2
    VSS  metal1  0.0  -3.1
    clk  metal2  2.0  -1.75
    inp  metal2 -4.8   0.9
    inn  metal2  4.8   0.9
    out  metal2  0.0  16.8
} {
    square $layer $x $y 0.1
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- inner nets
# Labels on the metal1 wires give the inner nets their schematic names, so
# that the extraction that benches/matching.py reads names the pairs it
# compares.
foreach {name x y} {
    tail  0.5    1.8
    dinp -1.795  4.0
    dinn  1.795  4.0
    xinp -1.005  9.0
    xinn  1.005  9.0
} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
}

# ---------------------------------------------------------------- write

select top cell
gds write ../latch.gds
quit -noprompt
