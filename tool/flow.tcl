# Simulation steps of the sizing tool
#
# size, extract, fit and predict. They run dl_stage through the stage
# delay bench's deck, the sensor through the line bench's and one finger
# of each power switch through bench/switch_finger.sp, with the shared
# ngspice runner, and leave the models to model.tcl.

namespace eval mistyrail {
    # Sweep the stage from 0.45 to 1.2 V in 50 mV steps
    variable sweep_mv {450 1200 50}

    # Compare the fitted t20 with a 20-stage chain at one corner
    variable compare_corner tt_hot
    variable compare_supplies {0.75 0.9 1.0}
    variable compare_tolerance 0.10

    # Give the reference frequencies of these rails
    variable rails {0.75 0.9 1.0}

    # Name the cells of the sensor, subcells first
    variable sensor_cells {dl_stage delay_line level_shift clear_gen sample_dff sensor}

    # Stop the length search after this many rounds
    variable size_rounds 3

    # Snap the length to 10 nm
    variable length_grid 0.01

    # Read a finger's on-resistance at 50 mV on its drain, near the drop of
    # a sized switch at 20 mA
    variable finger_vds 0.05

    # Ramp a finger's gate from 0.5 to 1.5 ns and settle until 3 ns
    variable finger_ramp_ns {0.5 1.5 3.0}
    variable finger_step_ns 0.005

    # Describe the finger deck to the shared runner
    variable finger_spec [dict create \
        name switch_finger \
        measurements {rp_finger rn_finger qp_finger qn_finger} \
        positive {rp_finger rn_finger qp_finger qn_finger} \
        deck [namespace current]::finger_deck \
        accept [namespace current]::finger_accept]
}

# Load the stage delay bench as a library
proc mistyrail::load_bench {} {
    variable root
    if {[namespace exists ::stage_delay]} {
        return
    }
    uplevel #0 [list source [file join $root bench stage_delay.tcl]]
}

# Turn a corner of the limits file into its model section and temperature
proc mistyrail::corner_settings {limits corner} {
    set entry [dict get $limits corners $corner]
    set process [dict get $entry process]
    if {$process ni {tt ss ff sf fs}} {
        fail "corner $corner has the process $process, which cornerMOSlv.lib lacks"
    }
    return [list mos_$process [dict get $entry temp]]
}

# Simulate dl_stage at the given sizes in a folder
#
# Writes the netlist, runs one point for each corner and supply with the
# given number of stages, and returns the results by point name.
proc mistyrail::simulate_stage {sizes folder limits corners supplies stages} {
    variable root
    variable options
    load_bench

    # Write the netlist of these sizes, or take the extracted one
    file mkdir $folder
    set netlist [file join $folder dl_stage.spice]
    if {$options(netlist) eq "extracted"} {
        set netlist [extracted_netlist dl_stage]
    } else {
        write_file $folder dl_stage.spice [expand [file join $root spice dl_stage.spice] $sizes]
    }
    set stage_delay::netlist $netlist

    set spiceinit [check_simulator $stage_delay::template $netlist]

    # Run the points
    set points {}
    foreach corner $corners {
        lassign [corner_settings $limits $corner] section temp
        foreach supply $supplies {
            lappend points [stage_delay::point $corner $section $temp $supply $stages]
        }
    }
    set runs [file join $folder runs]
    lassign [bench::run_points $stage_delay::spec $runs $points $options(jobs) $spiceinit] \
        results wall
    say [format "%d runs took %.1f s of wall time" [llength $points] $wall]
    return $results
}

# Find the netlist that signoff extracted from a cell's layout
#
# signoff writes it under the project's own build folder, whatever
# --build says.
proc mistyrail::extracted_netlist {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file readable $path]} {
        fail "$path is missing, run `tclsh tool/mistyrail.tcl extract` first"
    }
    return $path
}

# Extract the drawn cells with signoff
#
# signoff writes the flat netlist with the schematic's port order and
# net names, which the fit then simulates.
proc mistyrail::extract {names} {
    variable root
    variable options
    set names [check_drawn $names]
    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    say "extract [join $names {, }]"
    set here [pwd]
    cd $root
    try {
        set status [catch {
            exec signoff extract signoff/controller.toml {*}$names 2>@1
        } output]
    } finally {
        cd $here
    }
    if {$status} {
        fail "signoff extract failed: [string range $output 0 2000]"
    }
    foreach name $names {
        set path [file join $root build extracted $name.spice]
        if {![file readable $path]} {
            fail "signoff extract wrote no $path"
        }
    }
    say "extract wrote [llength $names] cells to [file join $root build extracted]"
}

# Load the line bench as a library
proc mistyrail::load_line {} {
    variable root
    if {[namespace exists ::line]} {
        return
    }
    uplevel #0 [list source [file join $root bench line.tcl]]
}

# Measure the arrivals at tap 20 and at the decision flop
#
# Runs the line bench's deck on the schematic sensor at these sizes, at
# every corner without mismatch. Returns, for each corner, a list of
# {supply tap flop} in ns.
proc mistyrail::measure_overhead {sizes folder limits corners} {
    variable root
    variable options
    variable sensor_cells
    load_bench
    load_line

    # Write the sensor's netlists, or take the extracted one
    file mkdir $folder
    set includes {}
    if {$options(netlist) eq "extracted"} {
        set path [extracted_netlist sensor]
        lappend includes ".include \"$path\""
    } else {
        foreach cell $sensor_cells {
            set path [file join $folder $cell.spice]
            write_file $folder $cell.spice [expand [file join $root spice $cell.spice] $sizes]
            lappend includes ".include \"$path\""
        }
    }
    set spiceinit [check_simulator $line::template $path]

    # Run one point for each corner
    set points {}
    foreach corner $corners {
        lassign [corner_settings $limits $corner] section temp
        lappend points [dict create name $corner label "$corner, sensor" \
            models ".lib cornerMOSlv.lib $section\n.temp $temp" \
            netlists [join $includes \n]]
    }
    lassign [bench::run_points $line::spec [file join $folder runs] $points \
        $options(jobs) $spiceinit] results wall
    say [format "%d sensor runs took %.1f s of wall time" [llength $points] $wall]

    set arrivals [dict create]
    foreach corner $corners {
        set entry [dict get $results $corner]
        dict set arrivals $corner [lmap supply $line::levels index {1 2 3} {
            list $supply [dict get $entry tap_$index] [dict get $entry flop_$index]
        }]
    }
    return $arrivals
}

# Check the kit, ngspice, a deck and a netlist before a simulation
#
# An empty netlist is a deck that places the kit's devices itself. Sets
# PDK for ngspice and returns the kit's .spiceinit.
proc mistyrail::check_simulator {template netlist} {
    variable options
    set spiceinit [bench::check_setup mistyrail $options(kit) $template $netlist \
        "tclsh tool/mistyrail.tcl netlist"]
    set ::env(PDK) $options(kit)
    return $spiceinit
}

# Find one result by corner and supply
proc mistyrail::stage_result {results corner supply {stages 1}} {
    set name [dict get [stage_delay::point $corner - 0 $supply $stages] name]
    if {![dict exists $results $name]} {
        fail "no stage result for $name"
    }
    return [dict get $results $name]
}

# Write a file into a folder
proc mistyrail::write_file {folder name text} {
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Start a step of the model
#
# Checks the kit, reads the limits file and makes a fresh scratch
# folder. Returns the limits and the scratch folder.
proc mistyrail::start_step {name} {
    variable options
    check_kit $options(kit)
    set limits [read_limits $options(limits)]
    set scratch [file join $options(build) .$name.partial]
    file delete -force $scratch
    file mkdir $scratch
    return [list $limits $scratch]
}

# Fit K and Vth at every corner
proc mistyrail::fit {} {
    variable options
    variable sweep_mv
    variable sweep_header
    variable rails
    lassign [start_step fit] limits scratch
    set corners [dict keys [dict get $limits corners]]

    # Sweep the stage, or read an earlier sweep
    if {$options(from) ne ""} {
        say "fit: reading the sweep $options(from)"
        set sweep_file $options(from)
    } else {
        set sizes [read_sizing $options(sizing)]
        lassign $sweep_mv first last step
        set supplies {}
        for {set mv $first} {$mv <= $last} {incr mv $step} {
            lappend supplies [format %.2f [expr {$mv / 1000.0}]]
        }
        say "fit: sweeping dl_stage at L [dict get $sizes dl_l] um,\
            [llength $corners] corners, [llength $supplies] supplies from\
            [lindex $supplies 0] to [lindex $supplies end] V"
        set results [simulate_stage $sizes [file join $scratch sweep] $limits \
            $corners $supplies 1]
        set text "# Written by mistyrail fit\n[join $sweep_header ,]\n"
        foreach corner $corners {
            foreach supply $supplies {
                set entry [stage_result $results $corner $supply]
                append text [format "%s,%s,%s,%.4f,%.4f\n" $corner [dict get $sizes dl_l] \
                    $supply [dict get $entry rise] [dict get $entry fall]]
            }
        }
        set sweep_file [file join $scratch sweep.csv]
        write_file $scratch sweep.csv $text

        # Measure the level shift and set-up for predict
        say "fit: measuring the decision overhead on the sensor"
        set arrivals [measure_overhead $sizes [file join $scratch overhead] $limits $corners]
        write_file $scratch overhead.csv [overhead_csv $arrivals $line::setup_ns]
        read_overhead [file join $scratch overhead.csv] $limits
    }
    set sweep [read_sweep $sweep_file $limits]

    # Fit both edges at every corner
    set rows [fit_sweep $sweep $limits]
    write_file $scratch fit.csv [fit_csv $rows]
    set table [fit_table $rows [rail_residuals $sweep $rows $rails]]
    write_file $scratch fit.txt $table
    puts -nonewline $table
    flush stdout

    # Compare with a chain once
    if {$options(compare)} {
        set compare [compare_chain $sweep [read_fit [file join $scratch fit.csv] $limits] \
            $limits $scratch]
        write_file $scratch compare.txt $compare
    }

    publish $scratch [file join $options(build) fit]
    say "fit: wrote [file join $options(build) fit]"
}

# Format the fit as a table
#
# Gives K, Vth and the worst residual of each edge, then the rising
# fit's residual at each rail.
proc mistyrail::fit_table {rows residuals} {
    variable rails
    set text [format "\n%-9s %-5s %9s %9s %10s\n" corner edge "K (ns V)" "Vth (V)" "worst (%)"]
    foreach row $rows {
        dict with row {
            append text [format "%-9s %-5s %9.4f %9.4f %10.2f\n" $corner $edge \
                $k_ns_v $vth_v $worst_residual_pct]
        }
    }
    append text "\nRising fit less the sweep at the rails, %, and the set-point error it gives, mV\n"
    append text [format %-9s corner]
    foreach rail $rails {
        append text [format %18s "$rail V"]
    }
    append text \n
    dict for {corner list} $residuals {
        append text [format %-9s $corner]
        foreach pair $list {
            lassign $pair percent millivolts
            append text [format "%+9.2f %+5.1f mV" $percent $millivolts]
        }
        append text \n
    }
    return $text
}

# Check the fitted t20 against a 20-stage chain
#
# Runs the chain at one corner and three supplies, and fails when the
# fitted t20 lies further than the tolerance from it.
proc mistyrail::compare_chain {sweep model limits scratch} {
    variable options
    variable compare_corner
    variable compare_supplies
    variable compare_tolerance
    variable decision_stages
    check_corner $limits $compare_corner

    # Run the chain at the sweep's length
    set sizes [read_sizing $options(sizing)]
    if {[dict get $sizes dl_l] != [dict get $sweep length]} {
        fail "the sizing file has L [dict get $sizes dl_l] um but the sweep [dict get $sweep length] um"
    }
    say "fit: comparing with a $decision_stages-stage chain at $compare_corner"
    set results [simulate_stage $sizes [file join $scratch compare] $limits \
        [list $compare_corner] $compare_supplies $decision_stages]

    set text [format "\n%-8s %12s %12s %8s\n" "vsense" "fitted t20" "chain" ratio]
    set failures {}
    lassign [dict get $model $compare_corner rise] k vth
    foreach supply $compare_supplies {
        set fitted [model_delay $k $vth $supply $decision_stages]
        set chain [dict get [stage_result $results $compare_corner $supply $decision_stages] rise]
        set ratio [expr {$fitted / $chain}]
        append text [format "%-8s %9.1f ns %9.1f ns %8.3f\n" "$supply V" $fitted $chain $ratio]
        if {abs($ratio - 1.0) > $compare_tolerance} {
            lappend failures [format "%s V: fitted %.1f ns against %.1f ns" $supply $fitted $chain]
        }
    }
    puts -nonewline $text
    flush stdout
    if {[llength $failures] > 0} {
        fail "fitted t20 at $compare_corner is outside [expr {round($compare_tolerance * 100)}]% of the chain: [join $failures {; }]"
    }
    say "fit: chain comparison PASS"
    return $text
}

# Pick the stage length that balances the reach margins
#
# Simulates the decision delay at both rail ends at every corner, finds
# the delay scale that balances the worst margins, and moves the length
# by the scale to the power 1/p. p starts at 2, a long channel's, and is
# measured from the last two lengths after that.
proc mistyrail::size {} {
    variable options
    variable decision_stages
    variable size_rounds
    variable length_grid
    lassign [start_step size] limits scratch
    set corners [dict keys [dict get $limits corners]]
    set fmin [spec_bound $limits reach_low min]
    set fmax [spec_bound $limits reach_high max]
    set vlow $options(vmin)
    set vhigh $options(vmax)
    if {$vlow >= $vhigh} {
        fail "--vmin $vlow must lie below --vmax $vhigh"
    }
    set sizes [read_sizing $options(sizing)]

    # Check the switch sizes and target before the long simulations
    size_of $sizes sw_l
    switch_target $sizes $limits

    # Measure the level shift and set-up at the starting length
    say "size: measuring the decision overhead at L [dict get $sizes dl_l] um"
    set arrivals [measure_overhead $sizes [file join $scratch overhead] $limits $corners]
    write_file $scratch overhead.csv [overhead_csv $arrivals $line::setup_ns]
    set overhead [read_overhead [file join $scratch overhead.csv] $limits]
    set overheads [dict create]
    foreach corner $corners {
        dict set overheads $corner [lmap supply [list $vlow $vhigh] {
            overhead_at $overhead $corner $supply
        }]
    }

    # Search the length
    set length [dict get $sizes dl_l]
    set exponent 2.0
    set previous {}
    for {set round 1} {$round <= $size_rounds} {incr round} {
        say "size: round $round, L $length um"
        dict set sizes dl_l $length
        set results [simulate_stage $sizes [file join $scratch [format L%.2f $length]] \
            $limits $corners [list $vlow $vhigh] 1]
        set line [dict create]
        foreach corner $corners {
            dict set line $corner [lmap supply [list $vlow $vhigh] {
                expr {$decision_stages * [dict get [stage_result $results $corner $supply] rise]}
            }]
        }

        # Measure the length exponent
        if {$previous ne ""} {
            lassign $previous last_length last_line
            set exponent [length_exponent $last_line $line [expr {$length / $last_length}]]
            say [format "size: delay goes as L to the power %.3f" $exponent]
        }
        set previous [list $length $line]

        # Move the length
        set scale [balance_scale $line $overheads $fmin $fmax]
        set next [expr {round($length * $scale ** (1.0 / $exponent) / $length_grid) * $length_grid}]
        set next [format %.2f $next]
        say [format "size: balance needs %.4f times the delay, L %s um" $scale $next]
        if {$next == $length} {
            break
        }
        if {$round == $size_rounds} {
            say "size: kept L $length um, the last simulated length, after $size_rounds rounds"
            break
        }
        set length $next
    }

    # Judge the last simulated length
    set delays [dict map {corner pair} $line {
        lmap value $pair extra [dict get $overheads $corner] {expr {$value + $extra}}
    }]
    set margins [reach_margins $delays $fmin $fmax]
    set table [margin_table $margins $overheads $length $vlow $vhigh]
    puts -nonewline $table
    flush stdout
    check_reach $margins $vlow $vhigh $fmin $fmax
    write_file $scratch margins.txt $table

    # Size the power switches and their drivers
    set sizes [size_switches $sizes $limits $scratch]

    # Write the sized file
    write_file $scratch sizing.tcl [sizing_text $sizes $options(sizing)]
    file delete -force [file join $options(build) size]
    file rename -force [file join $scratch sizing.tcl] [file join $options(build) sizing.tcl]
    publish $scratch [file join $options(build) size]
    say [format "size: wrote %s with L %s um, sw_wp %s um and sw_wn %s um" \
        [file join $options(build) sizing.tcl] $length \
        [dict get $sizes sw_wp] [dict get $sizes sw_wn]]
}

# Read a size that a step needs from the sizing file
proc mistyrail::size_of {sizes name} {
    variable options
    if {![dict exists $sizes $name]} {
        fail "sizing file $options(sizing) does not set $name"
    }
    return [dict get $sizes $name]
}

# Read the pulse count of the sizes, 1, 2 or 4
proc mistyrail::pulse_count {sizes} {
    variable options
    set pulses [size_of $sizes pulses_per_period]
    if {$pulses ni {1 2 4}} {
        fail "sizing file $options(sizing) sets pulses_per_period to $pulses, not 1, 2 or 4"
    }
    return $pulses
}

# Read the efficiency target of the switches
#
# Returns the target in percent, the efficiency row's minimum and the
# sizing file's margin that make it, and the controller power in mW at
# its row's limit.
proc mistyrail::switch_target {sizes limits} {
    set margin [size_of $sizes sw_efficiency_margin]
    spec_unit $limits efficiency %
    spec_unit $limits controller_power uW
    set minimum [spec_bound $limits efficiency min]
    set controller_mw [expr {[spec_bound $limits controller_power max] / 1000.0}]
    return [list [expr {$minimum + $margin}] $minimum $margin $controller_mw]
}

# Size the power switches and their drivers
#
# Simulates one finger of each switch at every corner, picks the
# narrowest switches whose predicted efficiency reaches the efficiency
# row's minimum and the sizing file's margin at every corner, and
# tapers both driver chains to them. Writes switches.csv and
# switches.txt into the scratch folder. Returns the sizes with the
# switch and driver sizes set.
proc mistyrail::size_switches {sizes limits scratch} {
    variable finger_um
    variable ramp_mhz
    variable options
    set corners [dict keys [dict get $limits corners]]
    set length [size_of $sizes sw_l]
    lassign [switch_target $sizes $limits] target minimum margin controller_mw

    # Run the ramp at the highest clock, the sizing file's pulses a period
    set pulses [pulse_count $sizes]
    set ramp_mhz [expr {[spec_bound $limits reach_high max] * $pulses}]
    say [format "size: switch losses with the ramp at %g MHz, %d pulses a period" $ramp_mhz $pulses]

    # Simulate one finger of each switch
    say "size: simulating one $finger_um um finger of each switch at L $length um,\
        [llength $corners] corners"
    set fingers [simulate_fingers $length [file join $scratch fingers] $limits $corners]

    # Pick the switches, with the charge headroom at the rail's low end
    variable options
    set headroom [dict create share [size_of $sizes sw_headroom_share] vout $options(vmin)]
    set choice [choose_switches $fingers $target $controller_mw $headroom]
    dict with choice {
        say [format "size: Wp / Wn %.3f from %s, the worst finger pair" $ratio $ratio_corner]
        set wp [expr {$fingers_p * $finger_um}]
        set wn [expr {$fingers_n * $finger_um}]
        dict set sizes sw_wp $wp
        dict set sizes sw_ngp $fingers_p
        dict set sizes sw_wn $wn
        dict set sizes sw_ngn $fingers_n
        say [format "size: sw_wp %s um in %d fingers, sw_wn %s um in %d fingers,\
            lowest efficiency %.2f%% at %s against %.2f%%" \
            $wp $fingers_p $wn $fingers_n $efficiency $corner $target]
        say [format "size: least charge headroom %.1f mV at %s and %.2f V, against %.1f mV" \
            $headroom_mv $headroom_corner $options(vmin) $headroom_needed_mv]
    }

    # Predict the chosen switches at every corner
    set rows {}
    foreach corner $corners {
        set figures [dict get $fingers $corner]
        set predicted [predict_switches $figures [dict get $choice fingers_p] \
            [dict get $choice fingers_n] $controller_mw]
        lappend rows [dict merge $predicted [dict create corner $corner \
            rp_finger [dict get $figures rp] rn_finger [dict get $figures rn] \
            qp_finger [dict get $figures qp] qn_finger [dict get $figures qn]]]
    }

    # Write the switch file and table
    set comment [format "Written by mistyrail size for sw_wp %s um in %d fingers\
        and sw_wn %s um in %d fingers" \
        $wp [dict get $choice fingers_p] $wn [dict get $choice fingers_n]]
    write_file $scratch switches.csv [switch_csv $rows $comment]
    set table [switch_table $rows $choice $minimum $margin $target $controller_mw]
    write_file $scratch switches.txt $table
    puts -nonewline $table
    flush stdout

    # Taper both drivers
    set sizes [dict merge $sizes [driver_sizes $wp $wn]]
    say [format "size: PMOS driver tapers by %.3f a stage to %s um, NMOS driver by %.3f to %s um" \
        [driver_fanout $wp] $wp [driver_fanout $wn] $wn]
    return $sizes
}

# Format the switch prediction as a table
proc mistyrail::switch_table {rows choice minimum margin target controller_mw} {
    variable output_v
    variable load_ma
    set text [format "\nSwitches at %s V and %s mA, %d PMOS and %d NMOS fingers\n" \
        $output_v $load_ma [dict get $choice fingers_p] [dict get $choice fingers_n]]
    append text [format "%-9s %10s %10s %10s %10s %9s %9s %9s %9s %11s\n" corner \
        "rp finger" "rn finger" "qp finger" "qn finger" Rp Rn Qp Qn efficiency]
    append text [format "%-9s %10s %10s %10s %10s %9s %9s %9s %9s %11s\n" "" \
        ohm ohm fC fC ohm ohm pC pC %]
    foreach row $rows {
        dict with row {
            append text [format "%-9s %10.2f %10.2f %10.2f %10.2f %9.4f %9.4f %9.4f %9.4f %11.2f\n" \
                $corner $rp_finger $rn_finger [expr {$qp_finger * 1000.0}] \
                [expr {$qn_finger * 1000.0}] $rp $rn $qp $qn $efficiency]
        }
    }

    # Break down the losses of the lowest corner
    set corner [dict get $choice corner]
    foreach row $rows {
        if {[dict get $row corner] eq $corner} {
            set losses [dict with row {switch_losses $rp $rn $qp $qn $controller_mw}]
        }
    }
    append text [format "Target %.2f%%, the %s%% row minimum and %s points of margin.\n" \
        $target $minimum $margin]
    append text [format "Losses at %s are %.3f mW conduction, %.3f mW gate, %.3f mW body diode\
        and %.3f mW controller against %.3f mW out.\n" $corner \
        [dict get $losses conduction] [dict get $losses gate] [dict get $losses diode] \
        [dict get $losses controller] [output_power]]
    return $text
}

# Simulate one finger of each switch at every corner
#
# Returns, for each corner, rp and rn in ohm and qp and qn in pC.
proc mistyrail::simulate_fingers {length folder limits corners} {
    variable root
    variable options
    variable finger_spec
    load_bench
    set spiceinit [check_simulator [file join $root bench switch_finger.sp] ""]

    # Run one point for each corner
    set points {}
    foreach corner $corners {
        lassign [corner_settings $limits $corner] section temp
        lappend points [dict create name $corner label "$section, $temp C" \
            corner $corner section $section temp $temp length $length]
    }
    lassign [bench::run_points $finger_spec [file join $folder runs] $points \
        $options(jobs) $spiceinit] results wall
    say [format "size: %d finger runs took %.1f s of wall time" [llength $points] $wall]

    set fingers [dict create]
    foreach corner $corners {
        dict set fingers $corner [dict filter [dict get $results $corner] key rp rn qp qn]
    }
    return $fingers
}

# Write the finger deck of one point
proc mistyrail::finger_deck {point} {
    variable root
    variable finger_um
    variable finger_vds
    variable finger_ramp_ns
    variable finger_step_ns
    variable drive_v
    variable output_v
    lassign $finger_ramp_ns start end stop
    set template [file join $root bench switch_finger.sp]
    return [bench::expand switch_finger [bench::read_text switch_finger $template] [dict create \
        section [dict get $point section] \
        temp [dict get $point temp] \
        length [dict get $point length] \
        width $finger_um \
        vds $finger_vds \
        drain_p [expr {$drive_v - $finger_vds}] \
        drive $drive_v \
        output $output_v \
        start $start \
        end $end \
        stop $stop \
        step $finger_step_ns]]
}

# Turn a finger run's measurements into ohm and pC
proc mistyrail::finger_accept {point values} {
    set result [dict merge $point [dict create \
        rp [dict get $values rp_finger] \
        rn [dict get $values rn_finger] \
        qp [expr {[dict get $values qp_finger] * 1e12}] \
        qn [expr {[dict get $values qn_finger] * 1e12}]]]
    dict with result {
        set summary [format "rp %.2f ohm, rn %.2f ohm, qp %.2f fC, qn %.2f fC" \
            $rp $rn [expr {$qp * 1000.0}] [expr {$qn * 1000.0}]]
    }
    return [list $result $summary]
}

# Measure how the delay goes with length
#
# Takes the line delays of two lengths and their ratio, and returns the
# median of ln(delay ratio) / ln(length ratio) over every point.
proc mistyrail::length_exponent {before after ratio} {
    if {abs(log($ratio)) < 1e-9} {
        fail "the two lengths are equal, so the exponent is undecided"
    }
    set exponents {}
    dict for {corner pair} $after {
        foreach new $pair old [dict get $before $corner] {
            lappend exponents [expr {log($new / $old) / log($ratio)}]
        }
    }
    set exponents [lsort -real $exponents]
    set exponent [lindex $exponents [expr {[llength $exponents] / 2}]]
    if {$exponent < 0.5 || $exponent > 4.0} {
        fail [format "the delay goes as L to the power %.3f, outside 0.5 to 4" $exponent]
    }
    return $exponent
}

# Format the margins as a table
proc mistyrail::margin_table {margins overheads length vlow vhigh} {
    set worst_low [dict get $margins worst_low]
    set worst_high [dict get $margins worst_high]
    set text "\nReach margins at L $length um, with the measured level shift and set-up\n"
    append text [format "%-9s %14s %9s %9s %14s %9s %9s\n" corner "f($vlow V)" margin shift \
        "f($vhigh V)" margin shift]
    dict for {corner entry} [dict get $margins corners] {
        lassign [dict get $overheads $corner] shift_low shift_high
        dict with entry {
            append text [format "%-9s %10.4f MHz %8.1f%% %6.2f ns %10.4f MHz %8.1f%% %6.2f ns\n" \
                $corner $f_low [expr {$margin_low * 100}] $shift_low \
                $f_high [expr {$margin_high * 100}] $shift_high]
        }
    }
    append text "limiting corner at $vlow V: $worst_low, at $vhigh V: $worst_high\n"
    return $text
}

# Write a sizing file with the chosen sizes
proc mistyrail::sizing_text {sizes source} {
    set text "# Sizes chosen by mistyrail size from [file tail $source]. Generated, do not edit.\n"
    dict for {name value} $sizes {
        append text [list set $name $value] \n
    }
    return $text
}

# Give the reference clock of a rail in MHz, as predict prints it
proc mistyrail::rail_clock {model overhead corner rail} {
    return [format %.4f [reference_mhz [decision_delay $model $overhead $corner $rail]]]
}

# Write every corner's clocks for the three rails
#
# The characterise step runs the ramp comparator and dead time benches
# at these clocks, the ones that the loop model takes.
proc mistyrail::write_clocks {path} {
    variable options
    variable rails
    set limits [read_limits $options(limits)]
    set model [read_fit [expr {$options(fit) ne "" ? $options(fit)
        : [file join $options(build) fit fit.csv]}] $limits]
    set overhead [read_overhead [expr {$options(overhead) ne "" ? $options(overhead)
        : [file join $options(build) fit overhead.csv]}] $limits]
    set text "corner,[join [lmap rail $rails {format f_%03.0f_mhz [expr {$rail * 100}]}] ,]\n"
    foreach corner [dict keys [dict get $limits corners]] {
        append text [join [list $corner {*}[lmap rail $rails {
            rail_clock $model $overhead $corner $rail
        }]] ,]\n
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    say "characterise: wrote the clocks to $path"
}

# Predict reference frequencies and set points
proc mistyrail::predict {} {
    variable options
    variable rails
    variable loop_loads
    variable predict_load
    lassign [start_step predict] limits scratch
    set fit_file [expr {$options(fit) ne "" ? $options(fit)
        : [file join $options(build) fit fit.csv]}]
    set model [read_fit $fit_file $limits]
    set overhead_file [expr {$options(overhead) ne "" ? $options(overhead)
        : [file join $options(build) fit overhead.csv]}]
    set overhead [read_overhead $overhead_file $limits]
    set corners [dict keys [dict get $limits corners]]
    if {$options(corner) ne ""} {
        check_corner $limits $options(corner)
        set corners [list $options(corner)]
    }
    set frequency $options(frequency)

    # Read the loop model's inputs before any work
    set inputs [loop_inputs $limits $model $overhead $overhead_file]
    set clocks ""
    if {$options(clocks) ne ""} {
        set clocks [read_clocks $options(clocks) $limits $rails]
    }

    # Compute every corner's frequencies and set points
    set tags [lmap rail $rails {format %03.0f [expr {$rail * 100}]}]
    set header [list corner {*}[lmap tag $tags {format f_%s_mhz $tag}] \
        {*}[lmap tag $tags {format vout_%s_v $tag}] {*}[lmap tag $tags {format setpoint_%s_v $tag}]]
    if {$frequency ne ""} {
        lappend header state setpoint_v
    }
    set text [format "\n%-9s" corner]
    foreach rail $rails {
        append text [format "%14s" "f($rail V)"]
    }
    if {$frequency ne ""} {
        append text [format "%24s" "set point at $frequency MHz"]
    }
    append text \n
    set failures {}
    set plan [dict create]
    foreach corner $corners {
        set vg [dict get $limits corners $corner vdd]
        lassign [dict get $model $corner range] vmin vmax
        append text [format %-9s $corner]
        foreach rail $rails {
            if {$rail < $vmin || $rail > $vmax || $rail > $vg} {
                fail "$rail V lies outside the fitted range $vmin to $vmax V of $corner"
            }
            set mhz [rail_clock $model $overhead $corner $rail]
            if {$clocks ne ""} {
                set mhz [dict get $clocks $corner $rail]
            }
            append text [format "%10.4f MHz" $mhz]

            # Check the set point at the printed frequency
            lassign [setpoint $model $overhead $corner $mhz $vg] state supply
            if {$state ne "regulated"} {
                fail "$corner is $state at its own $rail V frequency $mhz MHz"
            }
            dict set plan $corner $rail [list $mhz $supply]
        }
        if {$frequency ne ""} {
            lassign [setpoint $model $overhead $corner $frequency $vg] state supply
            dict set plan $corner frequency [list $state $supply]
            if {$state eq "regulated"} {
                append text [format "%22.4f V" $supply]
            } else {
                set word [expr {$state eq "saturated" ? "above" : "below"}]
                append text [format "%24s" "$state, $word $supply V"]
                lappend failures "$corner is $state at $frequency MHz, its set point lies $word $supply V"
            }
        }
        append text \n
    }
    puts -nonewline $text
    flush stdout
    if {[llength $failures] > 0} {
        fail "predict: no set point: [join $failures {; }]"
    }

    # Run the loop model's orbit at every rail and load
    say "predict: running the loop model at [llength $corners] corners, [llength $rails] rails\
        and [llength $loop_loads] loads"
    set orbits {}
    foreach corner $corners {
        foreach rail $rails {
            lassign [dict get $plan $corner $rail] mhz supply
            foreach load $loop_loads {
                set parameters [loop_parameters $inputs $corner $mhz $load]
                lappend orbits [list $corner $rail $load $mhz $supply [orbit $parameters]]
            }
        }
    }

    # Write the prediction, the mean output at the regulate load
    set csv "[join $header ,]\n"
    foreach corner $corners {
        set row [list $corner]
        set means {}
        set points {}
        foreach rail $rails {
            lassign [dict get $plan $corner $rail] mhz supply
            lappend row $mhz
            lappend points [format %.4f $supply]
            foreach entry $orbits {
                lassign $entry name at load
                if {$name eq $corner && $at == $rail && $load == $predict_load} {
                    lappend means [format %.5f [dict get [lindex $entry 5] mean]]
                }
            }
        }
        lappend row {*}$means {*}$points
        if {$frequency ne ""} {
            lassign [dict get $plan $corner frequency] state supply
            lappend row $state [format %.4f $supply]
        }
        append csv [join $row ,] \n
    }
    write_file $scratch predict.csv $csv
    write_file $scratch orbit.csv [orbit_csv $orbits $fit_file]
    set table [orbit_table $orbits]
    write_file $scratch orbit.txt $table
    puts -nonewline $table
    flush stdout

    # Publish both tables
    publish $scratch [file join $options(build) predict]
    say "predict: wrote [file join $options(build) predict predict.csv] and orbit.csv"
}
