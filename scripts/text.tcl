# Text file reading

# Read a whole file; a missing one fails with its kind and path
proc read_text {path {kind file}} {
    if {![file exists $path]} {
        error "no $kind $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
