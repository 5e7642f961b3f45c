# Common set-up of the tcltest files
#
# Sourced first by every tests/*.test file. Sets root to the top of the
# repository and keeps each file's scratch folders under build/tests/,
# so a crashed run leaves nothing in the folder you started from.

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Give each test file its own scratch folder
set scratch_root [file join $root build tests [file rootname [file tail $::argv0]]]
file delete -force $scratch_root
file mkdir $scratch_root
configure -verbose {start pass error} -tmpdir $scratch_root
