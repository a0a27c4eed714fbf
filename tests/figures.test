# ----------------------------------------------------------------------------
# figures.test    Spec script figures on synthetic and ngspice records
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set script  [file join $root spec figures.py]
set folders [file join $scratch figures]
file delete -force $folders

# ----------------------------------------------------------------------------
# Signoff folders
# ----------------------------------------------------------------------------

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A sine of 1 kHz with a third harmonic, as wrdata writes the linearized
# record: 256 samples of 15.625 us from 3 ms, 4 cycles.
proc record {path {changes {}}} {
    set options [dict merge {samples 256 step 15.625e-6 tone 1e3 fundamental 100e-9 third 5e-9
                             nudge -1 garble -1} $changes]
    dict with options {}
    set text " time            vsense#branch  \n"
    for {set n 0} {$n < $samples} {incr n} {
        set time  [expr {3e-3 + $n * $step}]
        set phase [expr {2 * acos(-1) * $tone * $time}]
        set value [expr {$fundamental * sin($phase) + $third * sin(3 * $phase)}]
        if {$n == $nudge} {
            set time [expr {$time + 0.1 * $step}]
        }
        if {$n == $garble} {
            append text [format "%15.8e %15s \n" $time abc]
        } else {
            append text [format "%15.8e %15.8e \n" $time $value]
        }
    }
    write_text $path $text
}

# Input noise of constant density, about 20 points a decade from 20 Hz to
# the top frequency and exactly 20 from 20 Hz to 20 kHz.
proc noise {path {changes {}}} {
    set options [dict merge {density 1e-12 high 20e3 negative -1} $changes]
    dict with options {}
    set intervals [expr {round(20 * log10($high / 20.0))}]
    set text " frequency       inoise_spectrum\n"
    for {set n 0} {$n <= $intervals} {incr n} {
        set frequency [expr {20 * ($high / 20.0) ** (double($n) / $intervals)}]
        set value     [expr {$n == $negative ? -$density : $density}]
        append text [format "%15.8e %15.8e \n" $frequency $value]
    }
    write_text $path $text
}

# An ngspice log at 100 nA rms, with lines around the figures.
proc log_text {thd} {
    set lines [list "Circuit: dr_core bench" "No. of Data Rows : 257" "noise_a_pa = 1.116600e+02" \
                    "thd_pct = $thd" "iin_7pct_na = 100" "Note: Simulation executed from .control section"]
    return "[join $lines \n]\n"
}

# Writes a folder of the three files, each left out when given as "none".
proc signoff {name {record_changes {}} {noise_changes {}} {log standard}} {
    set folder [file join $::folders $name]
    file mkdir $folder
    if {$log eq "standard"} {
        set log [log_text 5.0]
    }
    if {$record_changes ne "none"} {
        record [file join $folder dr_record.txt] $record_changes
    }
    if {$noise_changes ne "none"} {
        noise [file join $folder dr_noise.txt] $noise_changes
    }
    if {$log ne "none"} {
        write_text [file join $folder run.log] $log
    }
    return $folder
}

# Runs a command and returns the figures it prints, or an error with its output.
proc spec {args} {
    lassign [run_program {*}$args] status output
    if {$status} {
        return -code error $output
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figures {folder} {
    spec python3 $::script $folder
}

# Exit status, a match of the one-line message, and its line count. Tcl's
# exec adds a line of its own for a non-zero exit, which is taken off.
proc refused {folder reason} {
    lassign [run_program python3 $::script $folder] status output
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string match "figures.py: $reason" $output] [llength [split $output \n]]
}

# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

test figures-thd-synthetic "a 5 nA third harmonic on 100 nA reads 5 % THD" -body {
    near [dict get [figures [signoff thd_synthetic]] spec_thd_pct] 5.000 1e-3
} -result 1

# On this record the script reads 12.1406 % and fourier 12.1404 %. The
# 0.0002 % between them is fourier taking one cycle, the 64 samples before
# the last, where the script takes all four; that cycle alone reads 12.14038 %.
# The deck says why fourier's grid is set to the record's.
test figures-thd-fourier "THD agrees with ngspice fourier on one record" -body {
    set folder [file join $folders thd_fourier]
    file mkdir $folder
    file copy -force [file join $root tests cases fourier_record.sp] $folder
    set here [pwd]
    cd $folder
    try {
        lassign [run_program ngspice -b fourier_record.sp] status output
    } finally {
        cd $here
    }
    if {![regexp {THD: *([-+0-9.eE]+) *%} $output -> fourier]} {
        error "fourier printed no THD:\n$output"
    }
    noise [file join $folder dr_noise.txt]
    write_text [file join $folder run.log] [log_text $fourier]
    near [dict get [figures $folder] spec_thd_pct] $fourier 0.02
} -result 1

# ----------------------------------------------------------------------------
# A-weighted noise and dynamic range
# ----------------------------------------------------------------------------

# The A-weighted bandwidth, the integral of W^2 from 20 Hz to 20 kHz, is
# 12,467.86 Hz in closed form, from the partial fractions of W^2 in f^2 and
# their arctan integrals; sqrt(12467.86) x 1 pA = 111.66 pA.
test figures-noise-white "1 pA/sqrt(Hz) reads 111.66 pA A-weighted" -body {
    near [dict get [figures [signoff noise_white]] spec_noise_a_pa] 111.66 0.11166
} -result 1

test figures-noise-double "2 pA/sqrt(Hz) reads twice the noise" -body {
    set single [dict get [figures [signoff noise_single]] spec_noise_a_pa]
    set double [dict get [figures [signoff noise_double {} {density 2e-12}]] spec_noise_a_pa]
    near [expr {$double / $single}] 2 1e-6
} -result 1

test figures-dr-hand "100 nA over 111.66 pA reads 59.04 dB" -body {
    near [dict get [figures [signoff dr_hand]] spec_dr_db] 59.04 0.01
} -result 1

# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------

test figures-record-short "a record of 255 samples fails" -body {
    refused [signoff record_short {samples 255}] {*255 samples*}
} -result {1 1 1}

test figures-record-uneven "a record with one step 10 % long fails" -body {
    refused [signoff record_uneven {nudge 100}] {*not uniform*}
} -result {1 1 1}

test figures-record-cycles "256 samples over 4 cycles of 1.1 kHz fail" -body {
    refused [signoff record_cycles [list tone 1.1e3 step [expr {4 / (256 * 1.1e3)}]]] {*cycles*}
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

test figures-record-garbled "a non-number in the record fails" -body {
    refused [signoff record_garbled {garble 40}] {*not a number*}
} -result {1 1 1}

test figures-record-missing "a missing dr_record.txt fails" -body {
    refused [signoff record_missing none] {*dr_record.txt: missing}
} -result {1 1 1}

test figures-noise-missing "a missing dr_noise.txt fails" -body {
    refused [signoff noise_missing {} none] {*dr_noise.txt: missing}
} -result {1 1 1}

test figures-log-empty "an empty run.log fails" -body {
    refused [signoff log_empty {} {} ""] {*run.log: empty}
} -result {1 1 1}

test figures-log-no-thd "a run.log without thd_pct fails" -body {
    refused [signoff log_no_thd {} {} "iin_7pct_na = 100\nnoise_a_pa = 111.66\n"] {*thd_pct printed 0 times*}
} -result {1 1 1}

test figures-log-twice "a run.log with thd_pct twice fails" -body {
    refused [signoff log_twice {} {} "[log_text 5.0]thd_pct = 5.0\n"] {*thd_pct printed 2 times*}
} -result {1 1 1}

test figures-log-nan "thd_pct = nan fails" -body {
    refused [signoff log_nan {} {} [log_text nan]] {*not finite*}
} -result {1 1 1}

test figures-noise-short "a noise file stopping at 10 kHz fails" -body {
    refused [signoff noise_short {} {high 10e3}] {*below 20000 Hz*}
} -result {1 1 1}

test figures-noise-negative "a negative noise density fails" -body {
    refused [signoff noise_negative {} {negative 30}] {*negative noise density*}
} -result {1 1 1}

# ----------------------------------------------------------------------------
# THD against the control loop
# ----------------------------------------------------------------------------

test figures-thd-loop-high "the loop's 5.25 % against the record's 5 % fails" -body {
    refused [signoff loop_high {} {} [log_text 5.25]] {*5.0000 %*5.2500 %*}
} -result {1 1 1}

test figures-thd-loop-low "the loop's 4.75 % against the record's 5 % fails" -body {
    refused [signoff loop_low {} {} [log_text 4.75]] {*5.0000 %*4.7500 %*}
} -result {1 1 1}

test figures-thd-loop-within "the loop's 5.15 % and 4.85 % pass" -body {
    list [near [dict get [figures [signoff loop_above {} {} [log_text 5.15]]] spec_thd_pct] 5 1e-3] \
         [near [dict get [figures [signoff loop_below {} {} [log_text 4.85]]] spec_thd_pct] 5 1e-3]
} -result {1 1}

# ----------------------------------------------------------------------------
# Folder
# ----------------------------------------------------------------------------

test figures-no-folder "no folder and no SIGNOFF_DIR fails" -body {
    lassign [run_program env -u SIGNOFF_DIR python3 $script] status output
    list $status [string match "figures.py: *SIGNOFF_DIR*" $output]
} -result {1 1}

test figures-signoff-dir "SIGNOFF_DIR alone names the folder" -body {
    near [dict get [spec env SIGNOFF_DIR=[signoff signoff_dir] python3 $script] spec_thd_pct] 5.000 1e-3
} -result 1

cleanupTests
