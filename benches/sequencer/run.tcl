# pp_sequencer: the cocotb bench around the filter model and the reset test, both in Icarus

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set out [file join $root build sequencer]
file mkdir $out

proc fail {message} {
    puts stderr "sequencer: $message"
    exit 1
}

proc read_log {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set python [file join $root build venv bin python]
if {![file executable $python]} {
    fail "no cocotb environment in build/venv (make venv)"
}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# cocotb bench
set started [clock seconds]
if {[catch {exec $python benches/sequencer/run_bench.py --out [file join $out cocotb] \
        > [file join $out cocotb.log] 2>@1}]} {
    fail "the cocotb bench did not finish, see build/sequencer/cocotb.log"
}
set log [read_log [file join $out cocotb.log]]
if {![regexp -line {^failures = (\d+)$} $log -> failures]} {
    fail "the cocotb bench printed no failure count, see build/sequencer/cocotb.log"
}
puts "cocotb bench: [expr {[clock seconds] - $started}] s"
foreach line [split $log \n] {
    if {[string match "FAIL *" $line] || [string match "sequencer bench: *" $line]} {
        puts $line
    }
}

# reset test
set started [clock seconds]
if {[catch {
    exec iverilog -g2012 -o [file join $out reset.vvp] rtl/pp_sequencer.sv benches/sequencer/reset_tb.sv 2>@1
    exec vvp -n [file join $out reset.vvp] > [file join $out reset.log] 2>@1
} message]} {
    fail "the reset test did not run: $message"
}
set log [read_log [file join $out reset.log]]
if {![regexp -line {^unknown_outputs = (\d+)$} $log -> unknown]} {
    fail "the reset test printed no count, see build/sequencer/reset.log"
}
puts "reset test: [expr {[clock seconds] - $started}] s"
foreach line [split $log \n] {
    if {[string match "unknown output *" $line] || [string match "reset test: *" $line]} {
        puts $line
    }
}

puts "failures = $failures"
puts "unknown_outputs = $unknown"
