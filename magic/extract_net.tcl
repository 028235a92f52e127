# Extracts one net of PECAN's Magic test nets at one extraction style.
#
#   PECAN_LAYOUT=tests/cases/magic_nets/NET.tcl PECAN_STYLE='ngspice(lrlc)' PECAN_OUT=DIR \
#     magic -dnull -noconsole magic/extract_net.tcl
#
# It loads the kit's Magic technology and the kit's technology and cell LEF
# from $PDK_ROOT (/opt/pdk when unset), draws the layout, saves it as
# DIR/NET.mag, runs 'extract all' and then 'extresist all', which write
# DIR/NET.ext, the .ext of each cell used, and DIR/NET.res.ext, and ends by
# writing DIR/NET.done with the style and Magic's internal units per lambda. Anything missing or failing exits with status 1.

proc pecan_fail {message} {
  puts stderr "extract_net.tcl: $message"
  exit 1
}

foreach name {PECAN_LAYOUT PECAN_STYLE PECAN_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    pecan_fail "$name is not set"
  }
}
set layout [file normalize $::env(PECAN_LAYOUT)]
set style $::env(PECAN_STYLE)
set out [file normalize $::env(PECAN_OUT)]
set root /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
  set root $::env(PDK_ROOT)
}
set kit $root/ihp-sg13g2
foreach file [list $layout $kit/libs.tech/magic/ihp-sg13g2.tech \
                $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef] {
  if {![file readable $file]} {
    pecan_fail "cannot read $file"
  }
}
set net [file rootname [file tail $layout]]
file mkdir $out
cd $out
file delete -force $net.done $net.ext $net.res.ext $net.mag

if {[catch {
  tech load $kit/libs.tech/magic/ihp-sg13g2.tech
  scalegrid 1 2
  snap internal
  lef read $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
  lef read $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  source $layout
  save $net
  extract style $style
  extract all
  extresist all
} message]} {
  pecan_fail "$net at $style: $message"
}
foreach file [list $net.mag $net.ext $net.res.ext] {
  if {![file exists $file]} {
    pecan_fail "$net at $style: Magic wrote no $file"
  }
}
set done [open $net.done w]
puts $done "$net $style"
# internal units of the .ext files against lambda, the unit of a .mag that
# has no magscale line
puts $done "tech_lambda [tech lambda]"
close $done
quit -noprompt
