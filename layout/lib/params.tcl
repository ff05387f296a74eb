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

# Refuses a size set that lacks a device of `devices`, or gives one without
# its model, a width or length that is not a positive size in um, a finger
# count that is not a whole number, or a model outside `models` where that
# list is given. Errors start with `owner`.
proc params::devices {owner sizes devices {models {}}} {
    if {[catch {dict size $sizes}]} {
        error "$owner: sizes are not a dictionary"
    }
    foreach device $devices {
        if {![dict exists $sizes $device]} {
            error "$owner: no size for $device"
        }
        foreach key {model w l fingers} {
            if {![dict exists $sizes $device $key]} {
                error "$owner: $device has no $key"
            }
        }
        foreach key {w l} {
            set value [dict get $sizes $device $key]
            if {![regexp {^[0-9]*\.?[0-9]+$} $value] || $value <= 0} {
                error "$owner: $device $key is '$value', not a size in um"
            }
        }
        set fingers [dict get $sizes $device fingers]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            error "$owner: $device fingers is '$fingers'"
        }
        set model [dict get $sizes $device model]
        if {[llength $models] > 0 && $model ni $models} {
            error "$owner: $device model $model is not drawn here"
        }
    }
}

# Fails unless the file at `path` holds `text`, trailing blanks aside. Used
# by the scripts that type out a schematic from a parameter file.
proc params::typed {path text writer source} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set committed [::read $channel]
    close $channel
    if {[string trimright $committed] ne [string trimright $text]} {
        error "$path differs from what $writer writes from $source: write it again"
    }
}
