# ingamp model parameters: decks of the output node and the noise, and the numbers read from them

package require Tcl 8.6
package provide ingamp::model 1.0

namespace eval ::ingamp::model {
    variable codes 16
    variable pi [expr {acos(-1)}]

    # pin level, frequency of the output admittance probe, and the noise fit's two points
    variable modes {
        emg {level 0 probe_hz 2000 noise_low_hz 10 noise_high_hz 1000}
        eog {level 1 probe_hz 20 noise_low_hz 1 noise_high_hz 10}
    }

    # offset codes of the two DC runs
    variable offset_low -4
    variable offset_high 4
}

proc ::ingamp::model::setting {mode key} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "model: unknown mode \"$mode\" (emg or eog)"
    }
    return [dict get $modes $mode $key]
}

proc ::ingamp::model::is_number {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

# Every name of the parameter file, in its order
proc ::ingamp::model::parameter_names {} {
    variable codes
    set names {}
    foreach mode {emg eog} {
        lappend names gain_${mode}_db white_${mode}_v2hz flicker_${mode}_v2 offset_step_${mode}_v
        for {set code 0} {$code < $codes} {incr code} {
            lappend names g_${mode}_code${code}_s c_${mode}_code${code}_f
        }
    }
    return $names
}

# Output node admittance for every mode and code. A differential test current goes into outp
# and out of outn, the electrodes rest at mid-supply through their resistors, and Y = G + j w C.
# The pins are driven from the supply's own value, as in the offset deck.
proc ::ingamp::model::admittance_deck {includes} {
    variable codes
    set lines [ingamp::band_edge::circuit "* ingamp output node admittance, every mode and code" \
        $includes emg 8 0 0]
    lappend lines "itest outn outp dc 0 ac 1" "" \
        ".control" \
        "set num_threads=1" \
        "option keepopinfo" \
        "alter vinp acmag = 0" \
        "alter vinn acmag = 0" \
        "op" \
        "let supply_v = v(vdd)" \
        "echo \"supply_v = \$&supply_v\"" \
        "set supply = \"\$&supply_v\""
    foreach mode {emg eog} {
        set probe [setting $mode probe_hz]
        lappend lines "alter vmode dc = [expr {[setting $mode level] ? "\$supply" : "0"}]"
        for {set code 0} {$code < $codes} {incr code} {
            set suffix ${mode}_code${code}
            for {set bit 3} {$bit >= 0} {incr bit -1} {
                lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? "\$supply" : "0"}]"
            }
            # the AC's own operating point, kept as the plot before it, gives the common mode
            lappend lines \
                "ac lin 1 $probe $probe" \
                "let admittance = 1 / v(outp,outn)" \
                "let g_${suffix}_s = real(admittance)" \
                "let c_${suffix}_f = imag(admittance) / (2 * pi * $probe)" \
                "echo \"g_${suffix}_s = \$&g_${suffix}_s\"" \
                "echo \"c_${suffix}_f = \$&c_${suffix}_f\"" \
                "setplot previous" \
                "let common_$suffix = (v(outp) + v(outn)) / 2" \
                "echo \"common_$suffix = \$&common_$suffix\""
        }
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc ::ingamp::model::admittance_names {} {
    variable codes
    set names supply_v
    foreach mode {emg eog} {
        for {set code 0} {$code < $codes} {incr code} {
            lappend names common_${mode}_code$code g_${mode}_code${code}_s c_${mode}_code${code}_f
        }
    }
    return $names
}

# G and C of each mode and code, checked, with the band edge G / (2 pi C) beside them
proc ::ingamp::model::admittance_table {values} {
    variable codes
    variable pi
    set table [dict create]
    foreach mode {emg eog} {
        for {set code 0} {$code < $codes} {incr code} {
            set suffix ${mode}_code$code
            foreach name [list g_${suffix}_s c_${suffix}_f common_$suffix] {
                if {![dict exists $values $name] || ![is_number [dict get $values $name]]} {
                    error "model: no number for $name"
                }
            }
            ingamp::band_edge::check_common [dict get $values common_$suffix] \
                [dict get $values supply_v] "at [string toupper $mode] code $code"
            set g [dict get $values g_${suffix}_s]
            set c [dict get $values c_${suffix}_f]
            if {!($g > 0) || !($c > 0)} {
                error "model: [string toupper $mode] code $code has G = $g S and C = $c F, not both positive"
            }
            dict set table g_${suffix}_s $g
            dict set table c_${suffix}_f $c
        }
    }
    return $table
}

proc ::ingamp::model::band_edge_hz {table mode code} {
    variable pi
    set g [dict get $table g_${mode}_code${code}_s]
    set c [dict get $table c_${mode}_code${code}_f]
    return [expr {$g / (2 * $pi * $c)}]
}

# Input-referred noise of one mode, differential source through noiseless 10 kOhm resistors
proc ::ingamp::model::noise_deck {includes mode} {
    set low [setting $mode noise_low_hz]
    set high [setting $mode noise_high_hz]
    set lines [list "* ingamp input-referred noise, [string toupper $mode] mode" \
        ".param mode_v=[setting $mode level] code=8 offset=0"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }

    # ten points a decade from the low point, so both points are exact grid points
    set high_index [expr {round(10 * log10($high / double($low)))}]
    lappend lines "" \
        "vsupply vdd 0 {vdd}" \
        "vcm cm_in 0 {vdd/2}" \
        "vdiff sp sn dc 0 ac 1" \
        "vhalf sn cm_in dc 0" \
        "rsp sp inp 10k noisy=0" \
        "rsn sn inn 10k noisy=0" \
        "xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp" \
        "" \
        ".control" \
        "set num_threads=1" \
        "noise v(outp,outn) vdiff dec 10 $low $high" \
        "setplot noise1" \
        "let noise_low_hz = frequency\[0\]" \
        "let noise_low_v = inoise_spectrum\[0\]" \
        "let noise_high_hz = frequency\[$high_index\]" \
        "let noise_high_v = inoise_spectrum\[$high_index\]" \
        "echo \"noise_low_hz = \$&noise_low_hz\"" \
        "echo \"noise_low_v = \$&noise_low_v\"" \
        "echo \"noise_high_hz = \$&noise_high_hz\"" \
        "echo \"noise_high_v = \$&noise_high_v\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# White and flicker parts of S(f) = white + flicker / f, from densities in V/sqrt(Hz) at two frequencies
proc ::ingamp::model::fit_noise {low_hz low_density high_hz high_density} {
    foreach value [list $low_hz $low_density $high_hz $high_density] {
        if {![is_number $value] || !($value > 0)} {
            error "model: noise point \"$value\" is not a positive number"
        }
    }
    if {!($high_hz > $low_hz)} {
        error "model: the noise points $low_hz and $high_hz Hz are not in rising order"
    }
    set low [expr {double($low_density) ** 2}]
    set high [expr {double($high_density) ** 2}]
    set flicker [expr {($low - $high) / (1.0 / $low_hz - 1.0 / $high_hz)}]
    set white [expr {$high - $flicker / $high_hz}]
    if {$flicker < 0 || $white < 0} {
        error "model: the noise densities [format %.3g $low_density] V/rtHz at $low_hz Hz and\
            [format %.3g $high_density] V/rtHz at $high_hz Hz fit no positive white and flicker parts"
    }
    return [list $white $flicker]
}

# Input-referred offset per code from the outputs at two offset codes
proc ::ingamp::model::offset_step {low_code low_output high_code high_output gain_db} {
    foreach value [list $low_output $high_output $gain_db] {
        if {![is_number $value]} {
            error "model: \"$value\" is not a number"
        }
    }
    if {$low_code == $high_code} {
        error "model: the offset step needs two different codes"
    }
    set step [expr {($high_output - $low_output) / double($high_code - $low_code) / 10.0 ** ($gain_db / 20.0)}]
    if {$step == 0} {
        error "model: the output does not move between offset codes $low_code and $high_code"
    }
    return $step
}

# Parameter file text from a dict of every name
proc ::ingamp::model::parameter_text {first_line values} {
    set lines [list "# $first_line"]
    foreach name [parameter_names] {
        if {![dict exists $values $name] || ![is_number [dict get $values $name]]} {
            error "model: no number for parameter $name"
        }
        lappend lines [format "%s %.9g" $name [dict get $values $name]]
    }
    return "[join $lines \n]\n"
}

# Parameter file back into a dict, as strictly as the model reads it
proc ::ingamp::model::read_parameters {text} {
    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2 || ![is_number [lindex $line 1]]} {
            error "model: parameter line $number is not a name and one number: $line"
        }
        lassign $line name value
        if {$name ni [parameter_names]} {
            error "model: parameter line $number has an unknown name $name"
        }
        if {[dict exists $values $name]} {
            error "model: parameter line $number repeats $name"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name [parameter_names] {
        if {![dict exists $values $name]} {
            error "model: the parameters have no value for $name"
        }
    }
    return $values
}

# Result lines of the model testbench: a list of dicts, one for each part, in order
proc ::ingamp::model::read_results {text expected} {
    set records {}
    set ended 0
    foreach line [split [string trim $text] \n] {
        if {$ended} {
            error "model: the testbench results go on after their end line"
        }
        set kind [lindex $line 0]
        switch -- $kind {
            step {
                set keys {mode code offset baseline_v gain_db fc_hz}
            }
            dc {
                set keys {mode code offset output_v}
            }
            end {
                set ended 1
                continue
            }
            default {
                error "model: the testbench result \"$line\" is not understood"
            }
        }
        set fields [lrange $line 1 end]
        if {[llength $fields] != [llength $keys]} {
            error "model: the testbench result \"$line\" has [llength $fields] fields, not [llength $keys]"
        }
        set record [dict create kind $kind]
        foreach key $keys field $fields {
            if {![is_number $field]} {
                error "model: the testbench result \"$line\" has \"$field\" for $key"
            }
            dict set record $key $field
        }
        lappend records $record
    }
    if {!$ended} {
        error "model: the testbench results have no end line, so the run stopped early"
    }
    if {[llength $records] != $expected} {
        error "model: the testbench gave [llength $records] results for $expected parts"
    }
    return $records
}

proc ::ingamp::model::error_pct {model transistor} {
    if {![is_number $model] || ![is_number $transistor] || !($transistor > 0)} {
        error "model: cannot compare \"$model\" with \"$transistor\""
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# Values of a row at one corner's mismatch samples, from the records of a sign-off's values.csv
# (ingamp::results::read_values); empty where the table keeps the row at the nominal corner only
proc ::ingamp::model::row_samples {records row corner} {
    set samples {}
    foreach record $records {
        if {[dict get $record row] eq $row && [regexp "^$corner sample \[0-9\]+\$" [dict get $record where]]} {
            lappend samples [expr {double([dict get $record value])}]
        }
    }
    return $samples
}

# Counts of values in bins of width from low, as {centre count} pairs; values outside go uncounted
proc ::ingamp::model::histogram {values low high width} {
    if {!($width > 0) || !($high > $low)} {
        error "model: histogram bins from $low to $high by $width are not a range"
    }
    set bins [expr {int(ceil(($high - $low) / double($width) - 1e-9))}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        if {![is_number $value]} {
            error "model: histogram value \"$value\" is not a number"
        }
        set bin [expr {int(floor(($value - $low) / double($width)))}]
        if {$bin >= 0 && $bin < $bins} {
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
    }
    set pairs {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        lappend pairs [list [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin]]
    }
    return $pairs
}

# Parts inside low to high, both ends included
proc ::ingamp::model::inside {values low high} {
    set count 0
    foreach value $values {
        if {![is_number $value]} {
            error "model: \"$value\" is not a number"
        }
        if {$value >= $low && $value <= $high} {
            incr count
        }
    }
    return $count
}

# Normal samples from Tcl's seeded generator (srand first), Box-Muller
proc ::ingamp::model::normal {mean sigma} {
    variable pi
    set u1 [expr {1.0 - rand()}]
    set u2 [expr {rand()}]
    return [expr {$mean + $sigma * sqrt(-2.0 * log($u1)) * cos(2.0 * $pi * $u2)}]
}

# One figure from each of a bench's mismatch runs at a corner (FOLDER/CORNER_sample_N/command.log),
# for rows that the values table keeps at the nominal corner only
proc ::ingamp::model::sample_figures {folder corner name} {
    set logs [glob -nocomplain -directory $folder -type f ${corner}_sample_*/command.log]
    if {[llength $logs] < 2} {
        error "model: $folder has [llength $logs] mismatch runs at $corner, so there is no spread to draw from"
    }
    set samples {}
    foreach log [lsort -dictionary $logs] {
        set text [ingamp::band_edge::read_text $log]
        set found [regexp -all -inline -line "^\[ \t\]*$name\[ \t\]*=\[ \t\]*(\\S*)\[ \t\]*\$" $text]
        if {[llength $found] != 2} {
            error "model: $log prints $name [expr {[llength $found] / 2}] times, not once"
        }
        set value [lindex $found 1]
        if {![is_number $value]} {
            error "model: $log prints \"$value\" for $name, which is not a number"
        }
        lappend samples [expr {double($value)}]
    }
    return $samples
}

proc ::ingamp::model::mean_sigma {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "model: $count values give no spread"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + ($sample - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}] $count]
}
