# Parameter extraction, deck assembly and centre-frequency measurement for pp_filter_model

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable codes 16
}

proc model::fail {message} {
    return -code error -errorcode MODEL "model: $message"
}

proc model::read_text {path} {
    if {![file exists $path]} { fail "missing file $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc model::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# "name = number" figures printed by a run; a name printed twice or a value that is not a number fails
proc model::figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} { continue }
        if {![string is double -strict $value]} { fail "figure $name is not a number: '$value'" }
        if {[dict exists $result $name]} { fail "figure $name printed twice" }
        dict set result $name $value
    }
    return $result
}

proc model::figure {figures name} {
    if {![dict exists $figures $name]} { fail "no figure $name in the block-bench results" }
    return [dict get $figures $name]
}

# Subcircuit names that a netlist defines
proc model::subcircuits {text} {
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# A deck's text with each .include made absolute, and dropped where the netlist already defines
# every subcircuit of the included file (signoff's cells, such as an extracted pp_section1).
proc model::resolve_includes {text defined} {
    variable root
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} { set path [file join $root $path] }
            set inside [subcircuits [read_text $path]]
            set covered [expr {[llength $inside] > 0}]
            foreach name $inside {
                if {$name ni $defined} { set covered 0 }
            }
            if {$covered} {
                lappend lines "* [string trim $line]: supplied by the cell netlist"
            } else {
                lappend lines ".include $path"
            }
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The body of pp_filter_core at top level, CMFB control pairs joined as pp_filter joins them, so
# that its inner nodes can be held by the node bench.
proc model::filter_core_body {text} {
    set inside 0
    set found 0
    set body {}
    set logical {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            set logical "$logical [string range $line 1 end]"
            continue
        }
        if {$logical ne ""} { lappend body $logical }
        set logical $line
    }
    lappend body $logical
    set lines {}
    foreach line $body {
        if {[regexp -nocase {^\s*\.subckt\s+pp_filter_core\s} $line]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {$inside} {
            set line [regsub -all {\m(cm_[12][iq])_(out|in)\M} $line {\1}]
            lappend lines $line
        }
    }
    if {!$found} { fail "pp_filter_core not found in the filter netlist" }
    return [join $lines \n]
}

# The unit's transconductance and output conductance (S) at every code, from the unit bench
proc model::unit_tables {figures} {
    variable codes
    set gm {}
    set gout {}
    for {set code 0} {$code < $codes} {incr code} {
        set value [figure $figures gm_us_code$code]
        if {$value <= 0} { fail "gm_us_code$code is $value, not positive" }
        lappend gm [expr {$value * 1e-6}]
        set value [figure $figures gout_us_code$code]
        if {$value < 0} { fail "gout_us_code$code is $value, negative" }
        lappend gout [expr {$value * 1e-6}]
    }
    return [list $gm $gout]
}

# Differential node capacitance (F) of nodes 1 and 2, the mean of I and Q, from the node bench
proc model::node_capacitance {figures} {
    set result {}
    foreach node {1 2} {
        set values {}
        foreach channel {i q} {
            set value [figure $figures c_pf_$node$channel]
            if {$value <= 0} { fail "c_pf_$node$channel is $value, not positive" }
            lappend values $value
        }
        lappend result [expr {0.5e-12 * ([lindex $values 0] + [lindex $values 1])}]
    }
    return $result
}

# The parameter file that pp_filter_model reads with +pp_model_params
proc model::params_text {title gm gout c_node1 c_node2 cubic offset_sigma} {
    variable codes
    if {[llength $gm] != $codes || [llength $gout] != $codes} { fail "trim tables need $codes codes" }
    set lines [list "# $title"]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "gm_code%d %.6e" $code [lindex $gm $code]]
    }
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "gout_code%d %.6e" $code [lindex $gout $code]]
    }
    lappend lines [format "c_node1 %.6e" $c_node1] [format "c_node2 %.6e" $c_node2]
    lappend lines [format "cubic %.6e" $cubic] [format "offset_sigma %.6e" $offset_sigma]
    return "[join $lines \n]\n"
}

# The unit's cubic coefficient (1/V^2) from its IM3 with two tones of amplitude (V peak) each:
# i = g (x - cubic x^3) gives products of 3/4 cubic A^3 against A.
proc model::cubic_from_im3 {im3_dbc amplitude} {
    if {$amplitude <= 0} { fail "tone amplitude must be positive" }
    if {$im3_dbc >= 0} { fail "IM3 of $im3_dbc dBc is not below the tones" }
    return [expr {4.0 / 3.0 * pow(10, $im3_dbc / 20.0) / ($amplitude * $amplitude)}]
}

# Sample standard deviation
proc model::sigma {values} {
    set count [llength $values]
    if {$count < 2} { fail "a sigma needs two samples or more, not $count" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set square 0.0
    foreach value $values { set square [expr {$square + ($value - $mean) ** 2}] }
    return [expr {sqrt($square / ($count - 1))}]
}

# Plan lines of the tone testbench: one positive-frequency tone a segment, measured at its own
# frequency over whole periods of at least window_us after settle_us.
proc model::sweep_plan {frequencies amplitude {settle_us 4.0} {window_us 1.0}} {
    set lines {}
    foreach frequency $frequencies {
        set periods [expr {max(1, int(ceil($window_us * 1e-6 * $frequency)))}]
        set window [expr {$periods / $frequency * 1e6}]
        lappend lines [format "%.4f %.9f %.6f %g 0 0 %.6f 0 0 0" $settle_us $window $frequency $amplitude $frequency]
    }
    return "[join $lines \n]\n"
}

# "measure" lines of the tone testbench as a list of {frequency amplitude_i amplitude_q}
proc model::measures {text} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "measure *" $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 7} { fail "testbench line not understood: $line" }
        foreach word [lrange $words 2 end] {
            if {![string is double -strict $word]} { fail "testbench line not understood: $line" }
        }
        lappend result [list [lindex $words 2] [lindex $words 3] [lindex $words 5]]
    }
    if {![regexp -line {^done \d+} $text]} { fail "the testbench did not finish" }
    if {[llength $result] == 0} { fail "the testbench measured nothing" }
    return $result
}

# Centre frequency as the AC trim search defines it: the mean of the two frequencies where the
# magnitude crosses the peak over sqrt(2), found by linear interpolation on a sorted grid. Returns
# {fc low high peak}. Edges outside the grid fail.
proc model::centre_frequency {frequencies magnitudes} {
    set count [llength $frequencies]
    if {$count != [llength $magnitudes] || $count < 3} { fail "centre frequency needs equal lists of 3 points or more" }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $frequencies $k] <= [lindex $frequencies $k-1]} { fail "frequencies must rise" }
    }
    set peak [lindex $magnitudes 0]
    set at 0
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $magnitudes $k] > $peak} {
            set peak [lindex $magnitudes $k]
            set at $k
        }
    }
    if {$peak <= 0} { fail "no response" }
    set level [expr {$peak / sqrt(2)}]
    set low {}
    for {set k $at} {$k > 0} {incr k -1} {
        set upper [lindex $magnitudes $k]
        set lower [lindex $magnitudes $k-1]
        if {$lower < $level && $upper >= $level} {
            set f0 [lindex $frequencies $k-1]
            set f1 [lindex $frequencies $k]
            set low [expr {$f0 + ($f1 - $f0) * ($level - $lower) / ($upper - $lower)}]
            break
        }
    }
    set high {}
    for {set k $at} {$k < $count - 1} {incr k} {
        set upper [lindex $magnitudes $k]
        set lower [lindex $magnitudes $k+1]
        if {$lower < $level && $upper >= $level} {
            set f0 [lindex $frequencies $k]
            set f1 [lindex $frequencies $k+1]
            set high [expr {$f0 + ($f1 - $f0) * ($upper - $level) / ($upper - $lower)}]
            break
        }
    }
    if {$low eq "" || $high eq ""} { fail "the -3 dB edges are not both inside the sweep" }
    return [list [expr {($low + $high) / 2.0}] $low $high $peak]
}

# Builds the tone testbench once in folder with icarus or verilator; returns a command prefix
proc model::build_testbench {simulator folder} {
    variable root
    set sources [list [file join $root rtl pp_filter_model.sv] [file join $root benches model pp_model_tb.sv]]
    file mkdir $folder
    switch -- $simulator {
        icarus {
            set image [file join $folder pp_model_tb.vvp]
            exec iverilog -g2012 -s pp_model_tb -o $image {*}$sources 2>@1
            return [list vvp -n $image]
        }
        verilator {
            set build [file join $folder verilator]
            exec verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module pp_model_tb \
                -Mdir $build -o pp_model_tb {*}$sources >& [file join $folder verilator.log]
            return [list [file join $build pp_model_tb]]
        }
        default { fail "unknown simulator '$simulator' (icarus or verilator)" }
    }
}

# Runs a plan through a built testbench; plusargs such as +pp_model_params=FILE +trim=9
proc model::run_plan {command folder name plan plusargs} {
    set path [file join $folder $name.plan]
    write_text $path $plan
    if {[catch {exec {*}$command +plan=$path {*}$plusargs 2>@1} output]} {
        fail "testbench run $name failed: [string range $output 0 600]"
    }
    write_text [file join $folder $name.log] $output
    if {[regexp -line {(?i)^.*(fatal|error).*$} $output line]} { fail "testbench run $name: $line" }
    return $output
}

# The model's centre frequency at one trim code, offsets off: a 50 kHz grid from 1 to 3 MHz, then
# 10 kHz grids across each -3 dB edge and around the peak. Returns {fc low high peak}.
proc model::measure_fc {command folder params trim {amplitude 0.002}} {
    set plusargs [list +pp_model_params=$params +trim=$trim +pp_seed=0]
    set coarse {}
    for {set k 0} {$k <= 40} {incr k} { lappend coarse [expr {1.0e6 + 50e3 * $k}] }
    set points [measures [run_plan $command $folder fc_coarse [sweep_plan $coarse $amplitude] $plusargs]]
    set frequencies {}
    set magnitudes {}
    foreach point $points {
        lappend frequencies [lindex $point 0]
        lappend magnitudes [lindex $point 1]
    }
    lassign [centre_frequency $frequencies $magnitudes] fc low high peak

    set fine {}
    foreach centre [list $low $high $fc] {
        set start [expr {50e3 * floor($centre / 50e3) - 50e3}]
        for {set k 0} {$k <= 15} {incr k} { lappend fine [expr {$start + 10e3 * $k}] }
    }
    foreach point [measures [run_plan $command $folder fc_fine [sweep_plan $fine $amplitude] $plusargs]] {
        lassign $point frequency magnitude
        set table([format %.1f $frequency]) [list $frequency $magnitude]
    }
    foreach frequency $frequencies magnitude $magnitudes {
        set key [format %.1f $frequency]
        if {![info exists table($key)]} { set table($key) [list $frequency $magnitude] }
    }
    set frequencies {}
    set magnitudes {}
    foreach key [lsort -real [array names table]] {
        lappend frequencies [lindex $table($key) 0]
        lappend magnitudes [lindex $table($key) 1]
    }
    return [centre_frequency $frequencies $magnitudes]
}

# A parameter file back as a dict; the same rules as the model's own reader
proc model::read_params {path} {
    variable codes
    set names {}
    for {set code 0} {$code < $codes} {incr code} { lappend names gm_code$code }
    for {set code 0} {$code < $codes} {incr code} { lappend names gout_code$code }
    lappend names c_node1 c_node2 cubic offset_sigma
    set result {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} { continue }
        lassign $words name value
        if {[llength $words] != 2 || ![string is double -strict $value]} { fail "$path line $number is not 'name number'" }
        if {$name ni $names} { fail "$path line $number: unknown name $name" }
        if {[dict exists $result $name]} { fail "$path line $number: $name given twice" }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} { fail "$path lacks $name" }
    }
    return $result
}

# Rows of a signoff values.csv as a list of {row where value}
proc model::values_csv {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path is not a signoff values.csv" }
    set result {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} { fail "$path: line not understood: $line" }
        lappend result [lrange $fields 0 2]
    }
    return $result
}

# Offset sigma (V) of a corner from the mismatch samples of unit_offset (mV)
proc model::offset_sigma {rows corner} {
    set values {}
    foreach row $rows {
        lassign $row name where value
        if {$name eq "unit_offset" && [regexp "^$corner sample \\d+\$" $where]} { lappend values $value }
    }
    if {[llength $values] < 2} { fail "unit_offset has [llength $values] samples at $corner" }
    return [expr {[sigma $values] * 1e-3}]
}

# One value of a row at a corner, without samples
proc model::row_value {rows row corner} {
    set found {}
    foreach entry $rows {
        lassign $entry name where value
        if {$name eq $row && $where eq $corner} { lappend found $value }
    }
    if {[llength $found] != 1} { fail "$row has [llength $found] values at $corner, not one" }
    return [lindex $found 0]
}

# Image rejection (dB): the 2 MHz output for the +2 MHz input over that for -2 MHz, on I and on Q,
# the lower of the two. Tones of amplitude (V peak) after 6 us, over 5 us.
proc model::image_rejection {command folder plusargs {amplitude 0.02}} {
    set plan [format "6 5 2e6 %g 0 0 2e6 0 0 0\n6 5 -2e6 %g 0 0 2e6 0 0 0\n" $amplitude $amplitude]
    set points [measures [run_plan $command $folder image $plan $plusargs]]
    if {[llength $points] != 2} { fail "image rejection needs two measures, got [llength $points]" }
    lassign $points wanted image
    set on_i [expr {20 * log10([lindex $wanted 1] / [lindex $image 1])}]
    set on_q [expr {20 * log10([lindex $wanted 2] / [lindex $image 2])}]
    return [expr {min($on_i, $on_q)}]
}
