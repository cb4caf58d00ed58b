# Test result reporting

# Print one check's result and count the misses in the caller's failures
proc report {name passed detail} {
    global failures
    if {$passed} {
        puts "ok    $name $detail"
    } else {
        puts "MISS  $name $detail"
        incr failures
    }
}
