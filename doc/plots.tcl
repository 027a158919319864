# Datasheet plots from signoff runs at tt and a sign-off's values, drawn with gnuplot
# tclsh doc/plots.tcl ?--config FILE? ?--out DIR? ?--signoff DIR? ?--from-signoff 0|1? ?--reuse 0|1?

set root [pwd]
source [file join $root benches lib fourier.tcl]
source [file join $root scripts lib results.tcl]
source [file join $root scripts lib plotdata.tcl]

set options [dict create --config signoff/ingamp.toml --out build/plots \
    --signoff build/signoff/ingamp --from-signoff 0 --reuse 0]
if {[llength $argv] % 2} {
    puts stderr "plots: options come in pairs: $argv"
    exit 2
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "plots: unknown option $option"
        exit 2
    }
    dict set options $option $value
}
set signoff [dict get $options --signoff]

# Folder of one bench's tt run: a new signoff sim run, the one left in --out by an earlier call
# with --reuse 1, or with --from-signoff 1 the sign-off's own. A run at a set parameter (at, as
# NAME=VALUE) is never taken from the sign-off, whose rows run at other values.
proc bench_run {bench {at {}}} {
    global options signoff
    set run [expr {$at eq "" ? "tt" : "tt_[string map {= _} $at]"}]
    set extra [expr {$at eq "" ? {} : [list --at $at]}]
    if {[dict get $options --from-signoff] && $at eq ""} {
        set base $signoff
    } elseif {[dict get $options --reuse] && [file isdirectory [file join [dict get $options --out] $bench spec $bench $run]]} {
        set base [file join [dict get $options --out] $bench]
    } else {
        set base [file join [dict get $options --out] $bench]
        file delete -force $base
        puts "plots: signoff sim $bench --corner tt --samples 0 $extra --out $base"
        if {[catch {exec signoff sim [dict get $options --config] $bench --corner tt --samples 0 {*}$extra --out $base 2>@1} message]} {
            error "signoff sim $bench at tt failed: $message"
        }
    }
    set folder [file join $base spec $bench $run]
    if {![file isdirectory $folder]} {
        error "$folder does not exist"
    }
    return $folder
}

# Run named in a plot's title
proc run_label {bench {at {}}} {
    global options signoff
    if {[dict get $options --from-signoff] && $at eq ""} {
        return "sign-off in $signoff"
    }
    set extra [expr {$at eq "" ? "" : " --at $at"}]
    return "signoff sim $bench --corner tt$extra, [file join [dict get $options --out] $bench] (nominal run)"
}

proc require {path} {
    if {![file isfile $path]} {
        error "$path was not written"
    }
    return $path
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

proc write_data {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

set terminal "set terminal pngcairo noenhanced size 720,460 font 'sans,9'"
set scratch [file join $root build plots data]
file mkdir $scratch

try {
    # sign-off values first, so that a missing sign-off stops the script before any run
    set values_path [file join $signoff spec values.csv]
    if {![file isfile $values_path]} {
        error "$values_path does not exist; run the sign-off first or give --signoff"
    }
    set records [ingamp::results::read_values $values_path]
    set corners {tt slow fast}

    # band-edge spread over corners and samples
    set series {
        emg_trimmed {emg_band_edge_trimmed}
        emg_untrimmed {emg_band_edge_untrimmed}
        eog_trimmed {eog_band_edge_trimmed}
    }
    set files {}
    foreach {name rows} $series {
        set lines [lmap point [ingamp::plotdata::corner_points $records $rows $corners] {join $point " "}]
        dict set files $name [write_data [file join $scratch spread_$name.txt] $lines]
    }
    set plotted [concat {*}[dict values $series]]
    set netlists [lsort -unique [lmap record $records {
        if {[dict get $record row] ni $plotted} continue
        dict get $record netlist
    }]]
    gnuplot "$terminal
set output '[file join $root doc band_edge_spread.png]'
set multiplot layout 1,2 title \"Band edge over corners and mismatch samples\\nsign-off in $signoff, netlist [join $netlists /]\"
set xtics ('tt' 0, 'slow' 1, 'fast' 2)
set xrange \[-0.6:2.6\]
set grid ytics
set key bottom left
set ylabel 'EMG band edge (Hz)'
set yrange \[1500:2500\]
plot '[dict get $files emg_untrimmed]' using 1:2 with points pt 6 title 'code 8, before trim', \\
     '[dict get $files emg_trimmed]' using 1:2 with points pt 7 ps 0.6 title 'trimmed, code held', \\
     1700 with lines dt 2 lc rgb 'gray40' title 'limits', 2300 with lines dt 2 lc rgb 'gray40' notitle
set ylabel 'EOG band edge (Hz)'
set yrange \[10:30\]
plot '[dict get $files eog_trimmed]' using 1:2 with points pt 7 ps 0.6 title 'trimmed, code held', \\
     15 with lines dt 2 lc rgb 'gray40' title 'limits', 25 with lines dt 2 lc rgb 'gray40' notitle
unset multiplot"

    # passband at every code, both modes
    set folder [bench_run ac_codes]
    set source [ingamp::plotdata::run_source [file join $folder cells.spice]]
    set curves {}
    foreach mode {emg eog} {
        for {set code 0} {$code < 16} {incr code} {
            set data [require [file join $folder ac_${mode}_code$code.txt]]
            set title [expr {$code == 0 || $code == 8 || $code == 15 ? "[string toupper $mode] code $code" : ""}]
            set width [expr {$code == 8 ? 2 : 1}]
            set colour [expr {$mode eq "emg" ? "#1f5fa8" : "#b8461b"}]
            set key [expr {$title eq "" ? "notitle" : "title '$title'"}]
            lappend curves "'$data' using 1:2 with lines lw $width lc rgb '$colour' $key"
        }
    }
    gnuplot "$terminal
set output '[file join $root doc ac_response.png]'
set title \"Passband at trim codes 0 to 15, tt, $source\\n[run_label ac_codes]\"
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'differential gain (dB)'
set grid
set key bottom left
set xrange \[0.1:100000\]
set yrange \[10:60\]
plot [join $curves {, }]"

    # input-referred noise, EMG
    set folder [bench_run noise_emg]
    set source [ingamp::plotdata::run_source [file join $folder cells.spice]]
    set data [require [file join $folder noise_density.txt]]
    gnuplot "$terminal
set output '[file join $root doc noise_emg.png]'
set title \"EMG input-referred noise density, code 8, tt, $source\\n[run_label noise_emg]\"
set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'noise density (nV/sqrt(Hz))'
set grid
plot '$data' using 1:(\$2*1e9) with lines lw 2 notitle"

    # THD spectrum of the EMG distortion run with the electrodes at one DC level, from the bench's
    # own fourier table (last period)
    set folder [bench_run thd_emg electrode_dc_v=0]
    set source [ingamp::plotdata::run_source [file join $folder cells.spice]]
    set analysis [ingamp::fourier::analysis [ingamp::fourier::read_log [require [file join $folder run.log]]] thd_out]
    set thd [dict get $analysis thd_pct]
    set harmonics [lmap harmonic [lrange [dict get $analysis harmonics] 1 end] {lrange $harmonic 1 2}]
    set lines [lmap level [ingamp::plotdata::levels_dbc $harmonics] {join $level " "}]
    set data [write_data [file join $scratch thd_levels.txt] $lines]
    gnuplot "$terminal
set output '[file join $root doc thd_emg.png]'
set title \"EMG output harmonics, 1 mV peak at 101.3 Hz, code 8, tt, THD [format %.3f $thd] %\\n$source\\n[run_label thd_emg electrode_dc_v=0]\"
set xlabel 'harmonic'
set ylabel 'level (dBc)'
set xrange \[1.5:9.5\]
set yrange \[-140:0\]
set xtics 2,1,9
set grid ytics
set style fill solid 0.6
plot '$data' using 1:2:(\$1-0.25):(\$1+0.25):(-140):2 with boxxyerror notitle"
} on error message {
    puts stderr "plots: $message"
    exit 1
}

if {![file isfile [file join $root doc layout.png]]} {
    puts stderr "plots: doc/layout.png is missing; make layout-plot draws it"
    exit 1
}
puts "plots: wrote doc/band_edge_spread.png, doc/ac_response.png, doc/noise_emg.png and doc/thd_emg.png"
