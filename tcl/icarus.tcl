# compiling and running Icarus benches, and reading their result lines

namespace eval icarus {}

# Icarus prints "sorry" for a construct that it does not fully support and goes on, so
# that is taken as a failed compile
proc icarus::compile {folder name sources} {
    foreach file $sources {
        if {![file readable $file]} {
            error "$file is missing"
        }
    }
    set image [file join $folder $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
        error "$name does not compile:\n$output"
    }
    if {[regexp -line {^.*(sorry|error).*$} $output line]} {
        error "$name: $line"
    }
    return $image
}

proc icarus::simulate {folder image name args} {
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $image {*}$args > $log 2>@1} message]} {
        error "$name did not run: $message"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# the one result line of a run, as the values of the pattern's groups
proc icarus::result {text pattern} {
    set lines [regexp -all -inline -line {^result .*$} $text]
    if {[llength $lines] != 1} {
        error "[llength $lines] result lines"
    }
    set values [lrange [regexp -inline $pattern [lindex $lines 0]] 1 end]
    if {[llength $values] == 0} {
        error "unreadable result line '[lindex $lines 0]'"
    }
    return $values
}
