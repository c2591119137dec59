# Shared start of the post-processing scripts: the run folder and a clean exit on errors

source [file join [file dirname [info script]] .. lib measure.tcl]

proc run_folder {} {
    global argv env
    if {[llength $argv] > 0} { return [lindex $argv 0] }
    if {[info exists env(SIGNOFF_DIR)]} { return $env(SIGNOFF_DIR) }
    puts stderr "post: give the run folder or set SIGNOFF_DIR"
    exit 2
}

proc table {name} {
    return [measure::read_table [file join [run_folder] $name]]
}

proc post {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
