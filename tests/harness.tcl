# Shared by the measurement tests: each sets measurement (the script under test) and scratch (a folder).

set passed 0
set failed 0

proc check {name condition detail} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "ok    $name"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# runs the measurement on a fresh folder filled by the script given; returns {exit-code output}
proc measure {script} {
    global scratch measurement
    file delete -force $scratch
    file mkdir $scratch
    uplevel #0 [list set folder $scratch]
    uplevel #0 $script
    set code [catch {exec tclsh $measurement $scratch 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)$" $output -> value]} {
        return $value
    }
    return ""
}

proc finish {} {
    global passed failed scratch
    file delete -force $scratch
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
