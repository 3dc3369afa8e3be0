# Magic batch runner

# Magic keeps going after a Tcl error in a script that it loads, so run the
# script named in LAYOUT_SCRIPT here and turn any error into a failed exit.
crashbackups stop
if {[catch {source $env(LAYOUT_SCRIPT)} problem]} {
    puts stderr "magic: $problem"
    exit 1
}
quit -noprompt
