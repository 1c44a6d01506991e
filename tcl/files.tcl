# whole text of a file, with an error that names a missing one
proc file_text {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}
