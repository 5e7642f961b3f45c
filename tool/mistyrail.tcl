#!/usr/bin/env tclsh
# misty-rail sizing tool
#
# Every step writes into a scratch folder and moves its results into
# place only when the whole step has succeeded, so a failed run leaves
# nothing half-done behind. The README lists the commands and options.

package require Tcl 8.6

namespace eval mistyrail {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {
        dl_stage sample_dff level_shift clear_gen delay_line sensor
        window ramp_compare modulator dead_time gate_driver power_switch controller
    }

    # Name the cells that have no layout generator yet
    variable schematic_only {power_switch controller}

    # Name the subcells that a layout places
    variable subcells {
        delay_line {dl_stage}
        sensor {delay_line level_shift clear_gen sample_dff}
        modulator {sample_dff}
    }
    variable options
    array set options [list \
        sizing [file join $root tool sizing.tcl] \
        kit ihp-sg13g2 \
        build [file join $root build] \
        limits [file join $root signoff controller.limits.toml] \
        jobs 4 \
        from {} \
        fit {} \
        overhead {} \
        duties {} \
        dead-times {} \
        switches {} \
        clocks {} \
        netlist schematic \
        compare 0 \
        frequency {} \
        corner {} \
        vmin 0.75 \
        vmax 1.0]
}

source [file join $mistyrail::root tool model.tcl]
source [file join $mistyrail::root tool flow.tcl]
source [file join $mistyrail::root tool loop.tcl]

# Report an error and stop
proc mistyrail::fail {message} {
    return -code error -errorcode MISTYRAIL "mistyrail: $message"
}

# Print one progress line
proc mistyrail::say {message} {
    puts stdout "mistyrail: $message"
    flush stdout
}

# Read the sizing file in a safe interpreter
#
# Accepts only `set NAME NUMBER`, so a sizing file can neither run code
# nor leave a size unset without a message.
proc mistyrail::read_sizing {path} {
    if {![file readable $path]} {
        fail "sizing file $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set sizes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3
                || [lindex $line 0] ne "set"
                || ![regexp {^[a-z][a-z0-9_]*$} [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]
                || [lindex $line 2] <= 0} {
            fail "sizing file $path line $number is garbled: $line"
        }
        dict set sizes [lindex $line 1] [lindex $line 2]
    }
    if {[dict size $sizes] == 0} {
        fail "sizing file $path sets no size"
    }
    return $sizes
}

# Check the process kit
proc mistyrail::check_kit {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $folder]} {
        fail "kit $kit is not on this machine (no $folder)"
    }
    if {$kit ne "ihp-sg13g2"} {
        fail "kit $kit is not supported, only ihp-sg13g2"
    }
    return $folder
}

# Check the cell names
proc mistyrail::check_cells {names} {
    variable cells
    if {[llength $names] == 0} {
        return $cells
    }
    foreach name $names {
        if {$name ni $cells} {
            fail "unknown cell $name (known: [join $cells {, }])"
        }
    }
    return $names
}

# Check the names of cells to draw or extract
#
# With no names, take every cell that has a layout generator.
proc mistyrail::check_drawn {names} {
    variable cells
    variable schematic_only
    if {[llength $names] == 0} {
        return [lmap name $cells {expr {$name in $schematic_only ? [continue] : $name}}]
    }
    set names [check_cells $names]
    foreach name $names {
        if {$name in $schematic_only} {
            fail "cell $name has no layout yet, only a schematic"
        }
    }
    return $names
}

# Add the subcells of the named cells, in the order of the cells list
#
# A generator places its subcells from the scratch folder, so they are
# drawn first, in the same run.
proc mistyrail::with_subcells {names} {
    variable cells
    variable subcells
    set wanted $names
    set index 0
    while {$index < [llength $wanted]} {
        set name [lindex $wanted $index]
        if {[dict exists $subcells $name]} {
            foreach child [dict get $subcells $name] {
                if {$child ni $wanted} {
                    lappend wanted $child
                }
            }
        }
        incr index
    }
    return [lmap name $cells {expr {$name in $wanted ? $name : [continue]}}]
}

# Expand one template with the sizes
proc mistyrail::expand {template sizes} {
    if {![file readable $template]} {
        fail "template $template is missing"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel

    # Check every variable before substituting
    foreach {match name} [regexp -all -inline {\$\{?([A-Za-z_][A-Za-z0-9_]*)\}?} $text] {
        if {![dict exists $sizes $name]} {
            fail "template $template uses $name, which the sizing file does not set"
        }
    }
    dict with sizes {
        set expanded [subst -nocommands -nobackslashes $text]
    }
    return $expanded
}

# Move a finished scratch folder's files into place
#
# Delete an earlier entry first, because a folder cannot be renamed over
# one that holds files.
proc mistyrail::publish {scratch target} {
    file mkdir $target
    foreach path [glob -nocomplain -directory $scratch *] {
        set destination [file join $target [file tail $path]]
        file delete -force $destination
        file rename $path $destination
    }
    file delete -force $scratch
}

# Write the netlists
proc mistyrail::netlist {names} {
    variable root
    variable options
    check_kit $options(kit)
    set names [check_cells $names]
    set sizes [read_sizing $options(sizing)]

    # Expand every template before writing any
    set texts [dict create]
    foreach name $names {
        say "netlist $name"
        dict set texts $name [expand [file join $root spice $name.spice] $sizes]
    }

    set target [file join $options(build) netlist]
    set scratch [file join $options(build) .netlist.partial]
    file delete -force $scratch
    file mkdir $scratch
    dict for {name text} $texts {
        set channel [open [file join $scratch $name.spice] w]
        puts -nonewline $channel "* Generated by mistyrail netlist from spice/$name.spice, do not edit\n"
        puts -nonewline $channel $text
        close $channel
    }
    publish $scratch $target
    say "netlist wrote [llength $names] cells to $target"
}

# Write the layouts
proc mistyrail::layout {names} {
    variable root
    variable options
    set kit_folder [check_kit $options(kit)]
    set names [with_subcells [check_drawn $names]]
    set sizes [read_sizing $options(sizing)]

    set rcfile [file join $kit_folder libs.tech magic $options(kit).magicrc]
    if {![file readable $rcfile]} {
        fail "kit $options(kit) has no Magic set-up at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        fail "magic is not on PATH"
    }

    set scratch [file join $options(build) .layout.partial]
    file delete -force $scratch
    file mkdir $scratch

    foreach name $names {
        set generator [file join $root layout $name.tcl]
        if {![file readable $generator]} {
            file delete -force $scratch
            fail "layout generator $generator is missing"
        }
        say "layout $name"
        if {[catch {run_magic $rcfile $scratch $name $generator $sizes} message]} {
            file delete -force $scratch
            fail "layout $name failed: $message"
        }
    }

    publish $scratch [file join $options(build) layout]
    say "layout wrote [llength $names] cells to [file join $options(build) layout]"
}

# Run Magic in batch mode on one generator
#
# The driver script sets the sizes, sources the shared drawing procedures
# and the generator, and writes CELL.mag and CELL.gds. Magic's exit code
# is not reliable, so the driver prints a closing word that is checked.
proc mistyrail::run_magic {rcfile folder name generator sizes} {
    variable root
    variable options
    set driver [file join $folder $name.driver.tcl]
    set channel [open $driver w]
    puts $channel "# Generated by mistyrail layout for $name"
    dict for {key value} $sizes {
        puts $channel [list set $key $value]
    }
    puts $channel [list set cell_name $name]
    puts $channel [list set out_folder $folder]
    puts $channel [list set drawing [file join $root layout draw.tcl]]
    puts $channel [list set generator $generator]
    puts $channel {
# Draw inside the fresh scratch folder, so that no stale cell of the
# same name on Magic's search path is loaded and drawn over
cd $out_folder

if {[catch {
    source $drawing
    source $generator
    draw::finish $cell_name $out_folder
} message]} {
    puts stdout "MISTYRAIL_ERROR $message"
    puts stdout $::errorInfo
    quit -noprompt
}
puts stdout "MISTYRAIL_DONE $cell_name"
quit -noprompt
}
    close $channel

    set log_folder [file join $options(build) log]
    file mkdir $log_folder
    set log [file join $log_folder $name.magic.log]
    set status [catch {
        exec magic -dnull -noconsole -rcfile $rcfile $driver \
            < /dev/null > $log 2>@1
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel

    if {[regexp {MISTYRAIL_ERROR ([^\n]*)} $text -> reason]} {
        error "$reason (log $log)"
    }
    if {![string match "*MISTYRAIL_DONE $name*" $text]} {
        error "Magic did not finish (log $log): [string range $message 0 200]"
    }
    foreach suffix {mag gds} {
        if {![file exists [file join $folder $name.$suffix]]} {
            error "Magic wrote no $name.$suffix (log $log)"
        }
    }
    file delete $driver
}

# Run the block benches whose tables the loop model reads
#
# The ramp comparator and dead time benches run on the schematic at
# each corner's clocks for the three rails, the ones that the loop model
# takes, and write their tables under build/bench. Their 1 and 4 MHz
# points run in the block benches outside CI.
proc mistyrail::characterise {} {
    variable options
    variable root
    set clocks [file join $root build bench clocks.csv]
    write_clocks $clocks
    foreach bench {ramp_compare dead_time} {
        say "characterise: running bench/$bench.tcl for the loop model"
        if {[catch {exec [info nameofexecutable] [file join $root bench $bench.tcl] \
                --jobs $options(jobs) --clocks $clocks >@ stdout 2>@ stderr} message]} {
            fail "characterise: bench/$bench.tcl failed: $message"
        }
    }
}

# Parse the command line
proc mistyrail::main {arguments} {
    variable options
    set usage "usage: mistyrail size|netlist|layout|extract|fit|characterise|predict|all \[options\] \[CELL ...\]"
    if {[llength $arguments] == 0} {
        fail $usage
    }
    set command [lindex $arguments 0]
    set names {}
    set rest [lrange $arguments 1 end]
    while {[llength $rest] > 0} {
        set rest [lassign $rest word]
        switch -- $word {
            --sizing - --build - --limits - --from - --fit - --overhead - --duties -
            --dead-times - --switches - --clocks {
                set rest [option_value $word $rest value]
                set options([string range $word 2 end]) [file normalize $value]
            }
            --kit - --corner {
                set rest [option_value $word $rest value]
                set options([string range $word 2 end]) $value
            }
            --netlist {
                set rest [option_value $word $rest value]
                if {$value ni {schematic extracted}} {
                    fail "--netlist takes schematic or extracted, not $value"
                }
                set options(netlist) $value
            }
            --jobs {
                set rest [option_value $word $rest value]
                if {![string is integer -strict $value] || $value < 1} {
                    fail "--jobs needs a positive integer, not $value"
                }
                set options(jobs) $value
            }
            --frequency - --vmin - --vmax {
                set rest [option_value $word $rest value]
                if {![string is double -strict $value] || $value <= 0} {
                    fail "$word needs a positive number, not $value"
                }
                set options([string range $word 2 end]) $value
            }
            --compare {
                set options(compare) 1
            }
            default {
                if {[string index $word 0] eq "-"} {
                    fail "unknown option $word"
                }
                lappend names $word
            }
        }
    }
    if {$command in {fit size characterise predict} && [llength $names] > 0} {
        fail "$command takes no cell names"
    }

    switch -- $command {
        fit { fit }
        characterise { characterise }
        size { size }
        predict { predict }
        netlist { netlist $names }
        layout { layout $names }
        extract { extract $names }
        all {
            size
            set options(sizing) [file join $options(build) sizing.tcl]
            netlist $names
            layout $names
            extract $names
            set options(netlist) extracted
            fit
            characterise
            predict
        }
        default { fail "unknown command $command\n$usage" }
    }
}

# Take the value of an option
proc mistyrail::option_value {word rest name} {
    upvar 1 $name value
    if {[llength $rest] == 0} {
        fail "$word needs a value"
    }
    return [lassign $rest value]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mistyrail::main $argv} message]} {
        puts stderr $message
        exit 1
    }
    exit 0
}
