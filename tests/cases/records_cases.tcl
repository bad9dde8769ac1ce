# Model record cases

# Write two run folders of flat curves, two points a decade from 10 Hz to 100 MHz
proc writeRecordCases {top} {
    file delete -force $top
    set frequencies {}
    for {set k 0} {$k <= 14} {incr k} {
        lappend frequencies [expr {10.0 * pow(10.0, $k / 2.0)}]
    }
    foreach {folder model transistor impedance} {
        low/spec/model/tt_iload_0.01_temp_25.0_vdd_3.3 60.0 58.0 0.01
        high/spec/model/fast_iload_0.0001_temp_125.0_vdd_3.6 40.0 43.0 1.5
    } {
        set path [file join $top $folder]
        file mkdir $path
        foreach {name value} [list model_psrr.txt $model transistor_psrr.txt $transistor model_zout.txt $impedance] {
            set channel [open [file join $path $name] w]
            foreach frequency $frequencies {
                puts $channel [format " %.10e  %.10e " $frequency $value]
            }
            close $channel
        }
        set channel [open [file join $path command.log] w]
        puts $channel "model: corner x"
        foreach {name value} {gm_ea 0.0003 cc 9e-12 gm_pass 0.04 c_out 1e-10 c_fb_vin 4e-13} {
            puts $channel [format "model:   %-9s %s" $name $value]
        }
        close $channel
    }
}
