# Shares of the output noise power of I by device group and section, with the totals cross-checked

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] .. lib noise_breakdown.tcl]

post {
    set folder [run_folder]
    lassign [noise_breakdown::devices [noise_breakdown::read_raw [file join $folder device_noise.raw]]] \
        devices ngspice_total
    set shares [noise_breakdown::shares $devices]
    set device_total [dict get $shares total_v]

    # the noise bench's own figure from the same run
    set noise [table output_noise.txt]
    set gain [table gain_plus.txt]
    set output_rms [measure::band_rms [measure::column $noise frequency] \
        [measure::column $noise onoise_spectrum] 1.5e6 2.5e6]
    set gain_plus [lindex [measure::column $gain gain_plus] 0]

    # ngspice adds the same squares, and integrates the spectrum by its own rule
    if {abs($device_total / $ngspice_total - 1) > 1e-6} {
        error "the devices add up to $device_total V against ngspice's total of $ngspice_total V"
    }
    if {abs($device_total / $output_rms - 1) > 0.01} {
        error "the devices add up to $device_total V against $output_rms V from the spectrum"
    }

    measure::report output_noise_uvrms [expr {1e6 * $output_rms}]
    measure::report device_sum_uvrms [expr {1e6 * $device_total}]
    measure::report noise_uvrms [expr {1e6 * [measure::input_noise $output_rms $gain_plus]}]
    measure::report gain_plus_db [measure::db $gain_plus]
    foreach name [concat $noise_breakdown::groups $noise_breakdown::sections] {
        measure::report share_${name}_pct [dict get $shares $name]
    }

    set handle [open [file join $folder breakdown.txt] w]
    puts $handle [format "%-14s %8s" group "% power"]
    foreach name [concat $noise_breakdown::groups $noise_breakdown::sections] {
        puts $handle [format "%-14s %8.2f" $name [dict get $shares $name]]
    }
    puts $handle [format "%-14s %8.2f uVrms at the output, %.2f uVrms at the input" total \
        [expr {1e6 * $device_total}] [expr {1e6 * [measure::input_noise $output_rms $gain_plus]}]]
    puts $handle "\nlargest devices (% power)"
    foreach pair [noise_breakdown::largest $devices 12] {
        lassign $pair device value
        puts $handle [format "%6.2f  %-12s %s" [expr {100.0 * $value ** 2 / $device_total ** 2}] \
            [noise_breakdown::group $device] $device]
    }
    close $handle
}
