# Two NMOS joined on net D by Metal1; X0 has source and drain on D.
# extra: length of Metal1 added to D in um, set by the Makefile
load probe
proc device {x} {
    box [expr {$x + 0}]um 0um [expr {$x + 1.2}]um 0.5um; paint ndiff
    box [expr {$x + 0.5}]um -0.2um [expr {$x + 0.63}]um 1.0um; paint poly
    box [expr {$x + 0.1}]um 0.17um [expr {$x + 0.26}]um 0.33um; paint ndc
    box [expr {$x + 0.87}]um 0.17um [expr {$x + 1.03}]um 0.33um; paint ndc
    box [expr {$x + 0.05}]um 0.12um [expr {$x + 0.31}]um 0.38um; paint m1
    box [expr {$x + 0.82}]um 0.12um [expr {$x + 1.08}]um 0.38um; paint m1
}
device 0
device 5

# wiring of D
box 0.82um 0.12um 0.98um 2.0um; paint m1
box 0.1um 0.12um 0.26um 2.0um; paint m1
box 5.82um 0.12um 5.98um 2.0um; paint m1
box 0.1um 1.8um [expr {5.98 + $extra}]um 2.0um; paint m1

box 5.1um 0.17um 5.26um 0.33um; label S2
box 0.5um 0.75um 0.63um 0.95um; label G
box 5.5um 0.75um 5.63um 0.95um; label G2
box 0.87um 0.17um 1.03um 0.33um; label D
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
