# ----------------------------------------------------------------------------
# params.tcl   parameter files read outside Magic
# ----------------------------------------------------------------------------

namespace eval params {}

# Value of `variable` set by the file at `path`. The file is evaluated in a
# safe interpreter, so that it can only set values.
proc params::read {path variable} {
    if {![file isfile $path]} {
        error "parameter file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set child [interp create -safe]
    set failed [catch {$child eval $text} message]
    if {!$failed && ![$child eval [list info exists $variable]]} {
        set failed 1
        set message "no $variable"
    }
    if {!$failed} {
        set value [$child eval [list set $variable]]
    }
    interp delete $child
    if {$failed} {
        error "$path: $message"
    }
    return $value
}
