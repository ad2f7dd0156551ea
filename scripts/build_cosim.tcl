# ==============================================================================
# build_cosim.tcl   sequencer library for d_cosim and its instance line
# ==============================================================================

set root   [file normalize [file join [file dirname [info script]] ..]]
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

# wrapper port bits, highest first, as node names in the decks
set nodes [dict create \
    inputs   {dclk drstn dcmpp dcmpn dflashh dflashz dflashl} \
    controls {dsample dthr dfire dcmpclk
              dp256 dp128 dp64a dp64b dp32 dp16 dp8 dp4 dp2 dp1
              dn256 dn128 dn64a dn64b dn32 dn16 dn8 dn4 dn2 dn1} \
    code     {ddvalid ddout9 ddout8 ddout7 ddout6 ddout5 ddout4 ddout3 ddout2 ddout1 ddout0}]

# verilate
# vlnggen refuses to run beside an inputs.h, so the old object folder goes first.
file delete -force [file join $outdir texsar_cosim_obj_dir] [file join $outdir texsar_cosim.so]
set here [pwd]
cd $outdir
if {[catch {exec ngspice vlnggen [file join $root rtl texsar_cosim.v] \
                [file join $root rtl texsar_sequencer.sv] >& vlnggen.log} message]} {
    puts stderr "vlnggen failed: $message"
}
cd $here
set library [file join $outdir texsar_cosim.so]
if {![file exists $library]} {
    puts stderr "no $library; see [file join $outdir vlnggen.log]"
    exit 1
}

# port order from the generated headers
proc header_ports {path} {
    set ports {}
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {VL_DATA\(\d*,(\w+),(\d+),(\d+)\)} $line -> name msb lsb]} {
            lappend ports $name [expr {$msb - $lsb + 1}]
        }
    }
    close $channel
    return $ports
}

proc bracket {ports nodes} {
    set list {}
    foreach {name width} $ports {
        if {![dict exists $nodes $name]} {
            error "port $name of the wrapper has no node list"
        }
        set bits [dict get $nodes $name]
        if {[llength $bits] != $width} {
            error "port $name is $width bits wide, node list has [llength $bits]"
        }
        if {$width > 32} {
            error "port $name is wider than 32 bits"
        }
        lappend list {*}$bits
    }
    return "\[ [join $list] \]"
}

set objdir [file join $outdir texsar_cosim_obj_dir]
set inputs  [bracket [header_ports [file join $objdir inputs.h]] $nodes]
set outputs [bracket [header_ports [file join $objdir outputs.h]] $nodes]

# instance include
set channel [open [file join $outdir texsar_cosim.inc] w]
puts $channel "* texsar_cosim.inc   written by scripts/build_cosim.tcl, do not edit"
puts $channel ".model texsar_sequencer_model d_cosim simulation=\"$library\" delay=0.3n"
puts $channel "asequencer $inputs"
puts $channel "+ $outputs texsar_sequencer_model"
close $channel
puts "wrote [file join $outdir texsar_cosim.inc]"
