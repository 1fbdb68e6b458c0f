#!/usr/bin/env tclsh
# Datasheet curves and tables from make sweeps: tclsh doc/plots.tcl TABLES OUT

lassign $argv tables out
if {$tables eq "" || $out eq ""} {
    puts stderr "usage: tclsh doc/plots.tcl TABLES OUT"
    exit 1
}
file mkdir $out

proc table {name} {
    global tables
    set path [file normalize [file join $tables $name]]
    if {![file readable $path]} {
        puts stderr "plots: cannot read $path"
        exit 1
    }
    return $path
}

proc lowest_spacing {} {
    set handle [open [table fit_tt.txt] r]
    set text [read $handle]
    close $handle
    if {![regexp {lowest_spacing_mhz=([0-9.]+)} $text -> value]} {
        puts stderr "plots: fit_tt.txt gives no lowest_spacing_mhz"
        exit 1
    }
    return $value
}

# the run that made the tables, named under every plot and in OUT/run.txt for the datasheet
set handle [open [table run.txt] r]
set run [string trim [read $handle]]
close $handle
if {$run eq ""} {
    puts stderr "plots: run.txt is empty"
    exit 1
}
set handle [open [file join $out run.txt] w]
puts $handle "Drawn by doc/plots.tcl from the tables of: $run"
close $handle

# the tables go beside the plots, for the datasheet
foreach name {spacing.dat power.dat re.dat} {
    set handle [open [table $name] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $out $name] w]
    puts -nonewline $handle "# written by benches/sweeps.tcl and copied by doc/plots.tcl; run: $run\n$text"
    close $handle
}

proc draw {name script} {
    global out run
    set path [file normalize [file join $out $name]]
    set head "set terminal pngcairo size 640,440 font 'DejaVu Sans,9'\nset output '$path'\nset grid\nset key box opaque\n"
    # the run's name goes under the x label
    append head "set bmargin 4.5\nset label 99 '[string map {' ''} $run]' at screen 0.01,0.015 font ',7' tc rgb 'gray40'\n"
    if {[catch {exec gnuplot << "$head$script\n" 2>@1} message]} {
        puts stderr "plots: gnuplot failed on $name: $message"
        exit 1
    }
    puts "plots: wrote $path"
}

set ac [table ac.dat]
draw ac.png "
set title 'S11 and gain into the mixer load, transistors with the extracted core, tt'
set xlabel 'frequency (GHz)'
set ylabel 'S11 (dB)'
set y2label 'gain (dB)'
set ytics nomirror
set y2tics
set xrange \[1.5:3.5\]
set object 1 rect from 2.35,graph 0 to 2.50,graph 1 fc rgb '#e8e8ff' fs solid 0.5 behind
plot '$ac' skip 1 using (\$1/1e9):2 with lines lw 2 title 'S11', \
     '' skip 1 using (\$1/1e9):3 axes x1y2 with lines lw 2 title 'gain'
"

set power [table power.dat]
draw iip3_power.png "
set multiplot layout 1,2 title 'Two tones at 2.40 and 2.44 GHz, tt'
set xlabel 'input power per tone (dBm)'
set ylabel 'lower IM3 product, input-referred (dBm)'
set key top left
set fit quiet
set fit logfile '/dev/null'
f(x) = 3*(x + 40) + b
b = -117
fit f(x) '$power' using 1:(strcol(6) eq 'model' && \$1 < -34 ? \$3 : 1/0) via b
plot '$power' using 1:(strcol(6) eq 'model' ? \$3 : 1/0) with linespoints lw 2 title 'model', \
     '' using 1:(strcol(6) eq 'transistors' ? \$3 : 1/0) with points pt 7 ps 1.2 title 'transistors', \
     f(x) with lines dt 2 title '3 dB/dB'
set ylabel 'IIP3 (dBm)'
set yrange \[-6:4\]
plot '$power' using 1:(strcol(6) eq 'model' ? \$2 : 1/0) with linespoints lw 2 title 'model', \
     '' using 1:(strcol(6) eq 'transistors' ? \$2 : 1/0) with points pt 7 ps 1.2 title 'transistors', \
     -3 with lines lc rgb 'red' dt 2 title 'limit'
unset multiplot
"

set spacing [table spacing.dat]
set lowest [lowest_spacing]
draw iip3_spacing.png "
set title 'IIP3 against tone spacing, upper tone at 2.44 GHz, worse of -40 and -30 dBm per tone'
set xlabel 'tone spacing (MHz)'
set ylabel 'IIP3 (dBm)'
set logscale x
set xrange \[10:200\]
set yrange \[-6:4\]
set key top right
set object 1 rect from 80,graph 0 to 200,graph 1 fc rgb '#eeeeee' fs solid 0.5 behind
set label 2 'lower tone out of band' at 84,graph 0.04
set arrow 1 from $lowest,graph 0 to $lowest,graph 1 nohead dt 3 lc rgb 'gray40'
set label 1 'lowest valid spacing of the fit at tt' at $lowest,graph 0.94 offset 0.5,0
worse(a, b) = a < b ? a : b
plot for \[i = 1:3\] '$spacing' using 2:(strcol(1) eq word('tt slow fast', i) ? worse(\$5, \$6) : 1/0) with linespoints lw 2 lc i pt 7 title 'transistors, '.word('tt slow fast', i), \
     for \[i = 1:3\] '' using 2:(strcol(1) eq word('tt slow fast', i) ? worse(\$3, \$4) : 1/0) with linespoints dt 2 lc i pt 6 title 'model, '.word('tt slow fast', i), \
     -3 with lines lc rgb 'red' dt 2 title 'limit'
"

set re [table re.dat]
draw iip3_re.png "
set title 'IIP3 against gm R_E at -30 dBm per tone, tt'
set xlabel 'gm R_E (at DC)'
set ylabel 'IIP3 (dBm)'
set object 1 rect from 0.30,graph 0 to 0.37,graph 1 fc rgb '#e8ffe8' fs solid 0.5 behind
plot '$re' using 1:(strcol(3) eq 'model' ? \$2 : 1/0) with linespoints lw 2 title 'model', \
     '' using 1:(strcol(3) eq 'transistors' ? \$2 : 1/0) with points pt 7 ps 1.2 title 'transistors (schematic R_E sweep)'
"

set wake [table wake.dat]
draw wake.png "
set title 'Wake from power-down by a real-edged enable, transistors with the extracted core, tt'
set xlabel 'time (us)'
set ylabel 'current (mA)'
set y2label 'en (V)'
set ytics nomirror
set y2tics
set key bottom right
plot '$wake' skip 1 using (\$1*1e6):(\$2*1e3) with lines lw 2 title 'input device emitter current', \
     '' skip 1 using (\$1*1e6):(\$3*1e3) with lines lw 2 title 'supply current', \
     '' skip 1 using (\$1*1e6):4 axes x1y2 with lines dt 2 title 'en'
"
