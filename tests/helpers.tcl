# shared by the tests: write a wrdata-style table to a temporary file
proc write_table {names rows} {
    set path [tcltest::makeFile "" table[incr ::table_count].txt]
    set handle [open $path w]
    puts $handle [join $names " "]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc steps {start stop step} {
    set values {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}
