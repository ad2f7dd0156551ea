# ==============================================================================
# early_slave.tcl   flash bench with the slaves opened before the master
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build diagnostic]
set copy [file join $work early_slave]

proc zero_error {output} {
    if {![regexp {error_zero_mv=([-+0-9.eE]+)} $output -> zero]} { error "no error_zero_mv in the run's output" }
    if {![regexp {slave_delay_ns=([-+0-9.eE]+)} $output -> delay]} { error "no slave_delay_ns in the run's output" }
    return [list $zero $delay]
}

proc flash_run {folder out} {
    set here [pwd]
    cd $folder
    # signoff sim exits non-zero when a row misses, as the early slave's rows
    # must, so only a run that printed no figures has failed.
    catch {exec signoff sim signoff/texsar.toml flash --corner tt --samples 0 --out $out 2>@1} output
    cd $here
    if {[catch {zero_error $output} figures]} { error "flash run in $folder: $figures\n$output" }
    return $figures
}

# copy of the tracked tree with the drawn array, then the diagnostic patch
file delete -force $work
file mkdir $copy
set here [pwd]
cd $root
foreach file [split [string trim [exec git ls-files]] \n] {
    file mkdir [file join $copy [file dirname $file]]
    file copy $file [file join $copy $file]
}
cd $here
file mkdir [file join $copy build]
file copy [file join $root build layout] [file join $copy build layout]
exec patch -d $copy -p1 -i [file join $root bench diagnostics early_slave.patch]

lassign [flash_run $root [file join $work nominal]] zero delay
puts [format "slave after the master:  slave_delay_ns %+.3f, error_zero_mv %+.2f" $delay $zero]
lassign [flash_run $copy [file join $work early_run]] zero delay
puts [format "slave before the master: slave_delay_ns %+.3f, error_zero_mv %+.2f" $delay $zero]
