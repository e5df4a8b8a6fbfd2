# Runs $EIS_SCRIPT inside Magic and turns any Tcl error into exit status 1.

# Parallel make jobs open the same cells, and a cell that Magic opens
# read-only behind another job's file lock loses the header of its LEF.
locking disable

if {[catch {source $::env(EIS_SCRIPT)} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
