# Tests of the drawn sensor
#
# Extracts build/layout/sensor.mag in Magic, with its subcells, and
# checks the devices and the nets between the delay line, the clear
# generator, the level shifters and the sample flops in the extracted
# netlist. Needs build/layout/, which `make` writes.
#
# Usage: tclsh tests/sensor.test

source [file join [file dirname [file normalize [info script]]] setup.tcl]

set layouts [file join $root build layout]
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set taps {12 18 19 20 21}

# Extract the sensor in Magic
#
# Returns the extracted SPICE text. Extract once and keep the text,
# because every test reads the same netlist.
proc extract_sensor {} {
    global layouts rcfile extracted
    if {[info exists extracted]} {
        return $extracted
    }
    set folder [makeDirectory sensor[clock clicks]]
    foreach cell {dl_stage delay_line level_shift clear_gen sample_dff sensor} {
        set layout [file join $layouts $cell.mag]
        if {![file readable $layout]} {
            error "$layout is missing, run make first"
        }
        file copy $layout $folder
    }
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel {
        load sensor
        select top cell
        extract all
        ext2spice lvs
        ext2spice
        puts "SENSOR_DONE"
        quit -noprompt
    }
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output
    } finally {
        cd $here
    }
    if {![string match *SENSOR_DONE* $output]} {
        error "Magic did not extract the sensor: [string range $output end-400 end]"
    }
    set channel [open [file join $folder sensor.spice] r]
    set extracted [read $channel]
    close $channel
    return $extracted
}

# Read every subcircuit's ports and body lines
#
# Returns a dictionary from subcircuit name to its ports and its
# instance lines, each a list of words.
proc read_subcircuits {spice} {
    regsub -all {\n\+} $spice { } spice
    set circuits [dict create]
    set name {}
    foreach line [split $spice \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set name [lindex $words 1]
                dict set circuits $name ports [lrange $words 2 end]
                dict set circuits $name lines {}
            }
            .ends {
                set name {}
            }
            x* {
                if {$name ne ""} {
                    dict update circuits $name circuit {
                        dict lappend circuit lines $words
                    }
                }
            }
        }
    }
    return $circuits
}

# Count the transistors in one subcircuit and everything under it
proc count_devices {circuits name} {
    set count 0
    foreach words [dict get $circuits $name lines] {
        set model [lindex [lsearch -all -inline -not -glob $words *=*] end]
        if {[string match sg13_lv_* $model]} {
            incr count
        } elseif {[dict exists $circuits $model]} {
            incr count [count_devices $circuits $model]
        }
    }
    return $count
}

# Read the sensor's instances as nets by port name
#
# Returns a dictionary from instance name, without the X, to its cell
# and a dictionary from the cell's port names to the nets on them.
proc sensor_instances {} {
    set circuits [read_subcircuits [extract_sensor]]
    set instances [dict create]
    foreach words [dict get $circuits sensor lines] {
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [dict get $circuits $cell ports]
        if {[llength $ports] != [llength $nets]} {
            error "instance [lindex $words 0] has [llength $nets] nets for [llength $ports] ports"
        }
        set pins [dict create]
        foreach port $ports net $nets {
            dict set pins $port $net
        }
        dict set instances [string range [lindex $words 0] 1 end] [list $cell $pins]
    }
    return $instances
}

# Return the net on one port of one instance
proc pin {instances instance port} {
    return [dict get [lindex [dict get $instances $instance] 1] $port]
}

test sensor-ports {the extracted sensor has the schematic's ports in order} -body {
    dict get [read_subcircuits [extract_sensor]] sensor ports
} -result {clk_ref passed12 passed18 passed19 passed20 passed21 vsense vdd vss}

test sensor-devices {105 line devices, 16 in clear_gen, 9 in each shifter and 20 in each flop} -body {
    set circuits [read_subcircuits [extract_sensor]]
    set counts {}
    foreach cell {delay_line clear_gen level_shift sample_dff sensor} {
        lappend counts $cell [count_devices $circuits $cell]
    }
    set counts
} -result {delay_line 105 clear_gen 16 level_shift 9 sample_dff 20 sensor 266}

test sensor-cells {one line, one clear generator, five shifters and five flops} -body {
    set cells {}
    dict for {instance value} [sensor_instances] {
        dict incr cells [lindex $value 0]
    }
    lsort -stride 2 $cells
} -result {clear_gen 1 delay_line 1 level_shift 5 sample_dff 5}

test sensor-taps {each tap of the line is its shifter's in} -body {
    set instances [sensor_instances]
    set found {}
    foreach tap $taps {
        lappend found $tap [pin $instances line tap$tap] [pin $instances shift$tap in]
    }
    set found
} -result {12 t12 t12 18 t18 t18 19 t19 t19 20 t20 t20 21 t21 t21}

test sensor-outputs {each shifter's out is its flop's d, and each flop's q its passed port} -body {
    set instances [sensor_instances]
    set found {}
    foreach tap $taps {
        lappend found $tap [pin $instances shift$tap out] [pin $instances flop$tap d] \
            [pin $instances flop$tap q]
    }
    set found
} -result {12 s12 s12 passed12 18 s18 s18 passed18 19 s19 s19 passed19 20 s20 s20 passed20 21 s21 s21 passed21}

test sensor-clock {clk_ref drives the line, the clear generator and all five flops} -body {
    set instances [sensor_instances]
    set nets [list [pin $instances line in] [pin $instances clear clk]]
    foreach tap $taps {
        lappend nets [pin $instances flop$tap clk]
    }
    lsort -unique $nets
} -result clk_ref

test sensor-clear {clear from the clear generator reaches the line and all five shifters} -body {
    set instances [sensor_instances]
    set nets [list [pin $instances clear clear] [pin $instances line clear]]
    foreach tap $taps {
        lappend nets [pin $instances shift$tap clear]
    }
    list [llength $nets] [lsort -unique $nets]
} -result {7 clear}

test sensor-signals-apart {each tap, output and passed net reaches only its own ports} -body {
    set instances [sensor_instances]
    set nets {}
    foreach tap $taps {
        lappend nets [pin $instances line tap$tap] [pin $instances shift$tap in] \
            [pin $instances shift$tap out] [pin $instances flop$tap d] [pin $instances flop$tap q]
    }
    set counts {}
    foreach net $nets {
        dict incr counts $net
    }
    lsort -stride 2 $counts
} -result {passed12 1 passed18 1 passed19 1 passed20 1 passed21 1 s12 2 s18 2 s19 2 s20 2 s21 2 t12 2 t18 2 t19 2 t20 2 t21 2}

test sensor-supplies {the line and the shifters sit on vsense, the flop row on vdd, all on vss} -body {
    set instances [sensor_instances]
    set rails {}
    dict for {instance value} $instances {
        lassign $value cell pins
        foreach port {vsense vdd vss} {
            if {[dict exists $pins $port]} {
                dict lappend rails $port [dict get $pins $port]
            }
        }
    }
    lsort -stride 2 [dict map {port nets} $rails {lsort -unique $nets}]
} -result {vdd vdd vsense vsense vss vss}

test sensor-reader-counts-nesting {the device counter adds the devices of subcircuits} -body {
    set spice "* nested\n.subckt inner a b\nX1 a b b b sg13_lv_nmos w=1u l=1u\nX2 a\n+ b b b sg13_lv_pmos w=1u l=1u\n.ends\n.subckt outer a\nXone a a inner\nXtwo a a inner\n.ends\n"
    count_devices [read_subcircuits $spice] outer
} -result 4

cleanupTests
