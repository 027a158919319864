# Datasheet plots: runs the benches at each corner through signoff and draws them with gnuplot.
# Usage, from the project root: tclsh doc/plots.tcl  (make plots)

set root [pwd]
set corners {tt slow fast}
set out [file join $root build plots]
file mkdir $out

proc simulate {bench corner} {
    global out
    set folder [file join $out ${bench}_$corner]
    if {[catch {exec signoff sim signoff/ingamp.toml $bench --corner $corner --out $folder 2>@1} message]} {
        error "plots: signoff sim $bench at $corner failed: $message"
    }
    return [file join $folder spec $bench $corner]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "plots: gnuplot failed: $message"
    }
}

proc require {path} {
    if {![file isfile $path]} {
        error "plots: $path was not written"
    }
    return $path
}

set terminal "set terminal pngcairo size 640,420 font 'sans,10'"

# AC response, both modes
set curves {}
foreach corner $corners {
    foreach {bench mode} {ac_emg EMG ac_eog EOG} {
        set data [require [file join [simulate $bench $corner] ${bench}_response.txt]]
        lappend curves "'$data' using 1:2 with lines title '$mode $corner'"
    }
}
gnuplot "$terminal
set output '[file join $root doc ac_response.png]'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'differential gain (dB)'
set title 'Passband at code 8, schematic'
set grid
set key bottom left
set yrange \[0:60\]
plot [join $curves {, }]"

# input-referred noise, EMG
set curves {}
foreach corner $corners {
    set data [require [file join [simulate noise_emg $corner] noise_density.txt]]
    lappend curves "'$data' using 1:(\$2*1e9) with lines title '$corner'"
}
gnuplot "$terminal
set output '[file join $root doc noise_emg.png]'
set logscale xy
set xlabel 'frequency (Hz)'
set ylabel 'input-referred noise (nV/sqrt(Hz))'
set title 'EMG input-referred noise, schematic'
set grid
plot [join $curves {, }]"

# whole channel from power-up, with the mode change
set data [require [file join [simulate top tt] top_wave.txt]]
gnuplot "$terminal
set output '[file join $root doc top_transient.png]'
set xlabel 'time (ms)'
set ylabel 'differential output (mV)'
set y2label 'output common mode (V)'
set ytics nomirror
set y2tics
set title 'Whole channel at tt: power-up, code 8 at 1 ms, EOG from 30 to 40 ms, schematic'
set grid
plot '$data' using (\$1*1e3):(\$2*1e3) with lines title 'outp - outn', \\
     '$data' using (\$1*1e3):4 axes x1y2 with lines title 'common mode'"

puts "plots: wrote doc/ac_response.png, doc/noise_emg.png and doc/top_transient.png"
