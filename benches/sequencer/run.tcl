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

# runs one step's commands and returns the count that its log prints under name
proc run_step {step commands log name keep} {
    global out
    set started [clock seconds]
    if {[catch {foreach command $commands { exec {*}$command }} message]} {
        fail "the $step did not run: $message, see build/sequencer/$log"
    }
    set text [read_log [file join $out $log]]
    if {![regexp -line "^$name = (\\d+)\$" $text -> count]} {
        fail "the $step printed no $name, see build/sequencer/$log"
    }
    puts "$step: [expr {[clock seconds] - $started}] s"
    foreach line [split $text \n] {
        foreach pattern $keep {
            if {[string match $pattern $line]} {
                puts $line
                break
            }
        }
    }
    return $count
}

# cocotb bench
set failures [run_step "cocotb bench" [list \
    [list $python benches/sequencer/run_bench.py --out [file join $out cocotb] > [file join $out cocotb.log] 2>@1]] \
    cocotb.log failures {"FAIL *" "sequencer bench: *"}]

# reset test
set unknown [run_step "reset test" [list \
    [list iverilog -g2012 -o [file join $out reset.vvp] rtl/pp_sequencer.sv benches/sequencer/reset_tb.sv 2>@1] \
    [list vvp -n [file join $out reset.vvp] > [file join $out reset.log] 2>@1]] \
    reset.log unknown_outputs {"unknown output *" "reset test: *"}]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
