# Curves of doc/datasheet.md: simulations into build/datasheet, gnuplot scripts and PNGs into doc/
# Usage: tclsh scripts/datasheet.tcl simulate|plot

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root benches lib measure.tcl]

set out build/datasheet
set plots [file join $out plots]

proc fail {message} {
    return -code error "datasheet: $message"
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {![file exists $path]} { fail "missing $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# the one run folder of a bench in an output folder of signoff sim
proc run_folder {output bench} {
    set folders [glob -nocomplain -type d [file join $output spec $bench *]]
    if {[llength $folders] != 1} { fail "expected one run of $bench in $output, found [llength $folders]" }
    return [lindex $folders 0]
}

proc table {output bench name} {
    if {[catch {measure::read_table [file join [run_folder $output $bench] $name]} result]} { fail $result }
    return $result
}

proc columns {path header rows} {
    set text "# $header\n"
    foreach row $rows { append text [join $row " "] \n }
    write_file $path $text
}

proc simulate {} {
    global out
    file mkdir $out
    foreach command [list \
        [list signoff sim benches/datasheet/datasheet.toml response bias_startup cmfb_loop im3 \
            --corner tt --samples 0 -j 2 --out $out/tt] \
        [list signoff sim breakdown/noise_breakdown.toml noise_breakdown --corner ss --at temp=85 \
            --schematic --out $out/noise]] {
        puts [join $command]
        if {[catch {exec {*}$command >@stdout 2>@stderr}]} { fail "[join [lrange $command 0 3]] failed" }
    }
}

# gnuplot on one script, into doc/NAME.png
proc gnuplot {name body} {
    global plots root
    set script [file join $plots $name.gp]
    write_file $script "set terminal pngcairo size 640,400 font 'sans,9' noenhanced
set output '[file join $root doc $name.png]'
set grid
$body
"
    if {[catch {exec gnuplot $script 2>@1} message]} { fail "gnuplot on $script: $message" }
    puts "doc/$name.png"
}

# the -f sweep mirrored onto negative frequencies, then the +f sweep, in MHz
proc response_rows {plus minus} {
    set rows {}
    foreach f [lreverse [measure::column $minus frequency]] g [lreverse [measure::column $minus gain_db]] {
        lappend rows [list [expr {-$f / 1e6}] $g]
    }
    foreach f [measure::column $plus frequency] g [measure::column $plus gain_db] {
        lappend rows [list [expr {$f / 1e6}] $g]
    }
    return $rows
}

proc plot_response {} {
    global out plots
    set rows [response_rows [table $out/tt response response_plus.txt] [table $out/tt response response_minus.txt]]
    columns $plots/response.dat "frequency_mhz gain_db" $rows
    gnuplot pp_response "set title 'Response of out_i, tt, chosen code, section 1 extracted (make datasheet)'
set xlabel 'frequency (MHz), negative: Q leads I'
set ylabel 'gain (dB)'
set xrange \[-6:6\]
set yrange \[-70:5\]
plot '$plots/response.dat' using 1:2 with lines lw 2 notitle"
}

# fc at every trim code from the filter lines of a corner run (make corners sweeps all codes), a row a code
proc trim_rows {log} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} { set row($code) $code }
    foreach corner {tt ss ff} {
        if {![regexp -line "^filter ${corner}(?: trim_sweep=1(?:\\.0)?)?: (.*)\$" $log -> line]} {
            fail "no filter line at $corner"
        }
        for {set code 0} {$code < 16} {incr code} {
            if {![regexp "fc_mhz_code$code=(\[^,\\s\]+)" $line -> fc] || ![string is double -strict $fc]} {
                fail "no fc_mhz_code$code at $corner"
            }
            lappend row($code) $fc
        }
    }
    for {set code 0} {$code < 16} {incr code} { lappend rows $row($code) }
    return $rows
}

proc plot_trim {} {
    global plots
    set rows [trim_rows [read_file runs/corners.log]]
    columns $plots/trim.dat "code fc_tt fc_ss fc_ff (MHz)" $rows
    gnuplot pp_trim "set title 'Centre frequency by trim code, runs/corners.log (section 1 extracted, ladder of 13 fixed units)'
set xlabel 'trim code'
set ylabel 'centre frequency (MHz)'
set xrange \[-0.5:15.5\]
set key top left
set object 1 rect from -0.5,1.9 to 15.5,2.1 fc rgb '#e0e0e0' fs solid 0.5 noborder behind
plot '$plots/trim.dat' using 1:2 with linespoints title 'tt', '' using 1:3 with linespoints title 'ss, -40 C', \\
    '' using 1:4 with linespoints title 'ff, 85 C'"
}

# the image-rejection rows of the long mismatch run: position, corner, mean, mean -+ 3 sigma, worst, samples
proc mismatch_rows {log} {
    set rows {}
    set position 0
    foreach line [split $log \n] {
        if {[regexp {^irr_db\s+(\S+)\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> corner runs failed mean sigma worst]} {
            foreach value [list $mean $sigma $worst] {
                if {![string is double -strict $value]} { fail "'$value' is not a number in the irr_db row at $corner" }
            }
            lappend rows [list $position $corner $mean [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}] $worst $runs]
            incr position
        }
    }
    if {[llength $rows] < 2} { fail "no irr_db rows at two corners" }
    return $rows
}

proc plot_mismatch {} {
    global plots
    set rows [mismatch_rows [read_file runs/mc_long.log]]
    columns $plots/mismatch.dat "position corner mean minus_3sigma plus_3sigma worst samples" $rows
    gnuplot pp_image_rejection "set title 'Image rejection over [lindex $rows 0 6] mismatch samples a corner, runs/mc_long.log (schematic)'
set ylabel 'image rejection (dB)'
set xrange \[-0.7:[expr {[llength $rows] - 0.3}]\]
set yrange \[26:38\]
set key bottom right
plot '$plots/mismatch.dat' using 1:3:4:5:xticlabels(2) with yerrorbars pt 7 title 'mean and 3 sigma', \\
    '' using 1:6 with points pt 9 ps 1.5 title 'worst sample', 28 with lines dt 2 title 'limit'"
}

# input-referred density in nV/sqrt(Hz) against MHz, as the noise row refers it
proc noise_rows {spectrum gain} {
    set rows {}
    foreach f [measure::column $spectrum frequency] density [measure::column $spectrum onoise_spectrum] {
        lappend rows [list [expr {$f / 1e6}] [expr {1e9 * [measure::input_noise $density $gain]}]]
    }
    return $rows
}

# the device groups of breakdown.txt, without the split by section that follows them
proc breakdown_rows {text} {
    set rows {}
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp {^\s*$} $line]} { break }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> group share]} { continue }
        if {![string is double -strict $share]} { fail "'$share' is not a share of group $group" }
        if {![regexp {^(section|outside)} $group]} { lappend rows [list $group $share] }
    }
    if {![llength $rows]} { fail "no device groups in the breakdown" }
    return $rows
}

proc plot_noise {} {
    global out plots
    set gain [lindex [measure::column [table $out/noise noise_breakdown gain_plus.txt] gain_plus] 0]
    set rows [noise_rows [table $out/noise noise_breakdown output_noise.txt] $gain]
    columns $plots/noise.dat "frequency_mhz input_nv_per_root_hz" $rows
    gnuplot pp_noise "set title 'Input-referred noise density, ss, 85 C, schematic (make datasheet)'
set xlabel 'frequency (MHz)'
set ylabel 'nV/sqrt(Hz), on I and Q independently'
set yrange \[0:*\]
plot '$plots/noise.dat' using 1:2 with lines lw 2 notitle"

    set rows [breakdown_rows [read_file [file join [run_folder $out/noise noise_breakdown] breakdown.txt]]]
    columns $plots/noise_breakdown.dat "group share_pct" $rows
    gnuplot pp_noise_breakdown "set title 'Output noise power of I by device group, ss, 85 C, schematic (make datasheet)'
set ylabel 'share of output noise power (%)'
set style fill solid 0.6
set boxwidth 0.7
set yrange \[0:*\]
set xtics rotate by -30
plot '$plots/noise_breakdown.dat' using 0:2:xticlabels(1) with boxes notitle"
}

# amplitude in dBV of each bin up to count against MHz, with -180 dBV for an empty bin
proc spectrum_rows {time values bin_hz count} {
    set rows {}
    for {set bin 1} {$bin <= $count} {incr bin} {
        set f [expr {$bin * $bin_hz}]
        set amplitude [measure::amplitude $time $values $f]
        lappend rows [list [expr {$f / 1e6}] [expr {20 * log10(max($amplitude, 1e-9))}]]
    }
    return $rows
}

# spectrum of out_i in 100 kHz bins over the 10 us that the im3 bench keeps
proc plot_two_tone {} {
    global out plots
    set run [table $out/tt im3 im3.txt]
    set rows [spectrum_rows [measure::column $run time] [measure::column $run out_i] 1e5 40]
    columns $plots/two_tone.dat "frequency_mhz dbv" $rows
    gnuplot pp_two_tone "set title 'out_i with 70 mV tones at +1.9 and +2.1 MHz, tt, section 1 extracted (make datasheet)'
set xlabel 'frequency (MHz)'
set ylabel 'amplitude (dBV peak, differential)'
set yrange \[-110:0\]
plot '$plots/two_tone.dat' using 1:(-110):(0):(\$2 + 110) with vectors nohead lw 3 notitle"
}

proc plot_cmfb {} {
    global out plots
    foreach node {1 2} {
        set loop [table $out/tt cmfb_loop cmfb_node$node.txt]
        set rows {}
        foreach f [measure::column $loop frequency] g [measure::column $loop di_db] p [measure::column $loop di_phase] {
            lappend rows [list $f $g $p]
        }
        columns $plots/cmfb_node$node.dat "frequency gain_db phase_deg" $rows
    }
    gnuplot pp_cmfb_loop "set title 'CMFB loop gain and phase by double injection, tt, section 1 extracted (make datasheet)'
set xlabel 'frequency (Hz)'
set logscale x
set format x '%.0e'
set ylabel 'loop gain (dB)'
set y2label 'phase (deg)'
set ytics nomirror
set y2tics
set y2range \[-200:0\]
set key bottom left
plot '$plots/cmfb_node1.dat' using 1:2 with lines lw 2 title 'gain, section 1', \\
    '$plots/cmfb_node2.dat' using 1:2 with lines lw 2 title 'gain, section 2', \\
    '$plots/cmfb_node1.dat' using 1:3 axes x1y2 with lines dt 2 title 'phase, section 1', \\
    '$plots/cmfb_node2.dat' using 1:3 axes x1y2 with lines dt 2 title 'phase, section 2'"
}

proc plot_startup {} {
    global out plots
    set run [table $out/tt bias_startup startup.txt]
    set rows {}
    foreach t [measure::column $run time] supply [measure::column $run supply] vbn [measure::column $run vbn_v] \
        vbp [measure::column $run vbp_v] vcm [measure::column $run vcm_v] tail [measure::column $run tail_ua] {
        lappend rows [list [expr {$t * 1e6}] $supply $vbn $vbp $vcm $tail]
    }
    columns $plots/startup.dat "time_us supply vbn vbp vcm tail_ua" $rows
    gnuplot pp_bias_startup "set title 'pp_bias start-up from a 1 us supply ramp, tt, schematic (make datasheet)'
set xlabel 'time (us)'
set ylabel 'voltage (V)'
set y2label 'tail current (uA)'
set xrange \[0:5\]
set yrange \[-0.1:2\]
set ytics nomirror
set y2tics
set key bottom right
plot '$plots/startup.dat' using 1:2 with lines title 'supply', '' using 1:3 with lines title 'vbn', \\
    '' using 1:4 with lines title 'vbp', '' using 1:5 with lines title 'vcm', \\
    '' using 1:6 axes x1y2 with lines dt 2 lw 2 title 'one tail (uA)'"
}

# the steps run only when the script is run, not when a test sources it
if {[file normalize $argv0] ne [file normalize [info script]]} { return }
set status [catch {
    switch -- [lindex $argv 0] {
        simulate { simulate }
        plot {
            file mkdir $plots
            plot_response
            plot_trim
            plot_mismatch
            plot_noise
            plot_two_tone
            plot_cmfb
            plot_startup
        }
        default { fail "usage: tclsh scripts/datasheet.tcl simulate|plot" }
    }
} message]
if {$status} {
    puts stderr $message
    exit 1
}
