package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

# a copy of the model's sources under a scratch root, with a stand-in
# executable and the stamp that make model writes
proc scratch_root {stamped} {
    set real $model::root
    set scratch [makeDirectory model_root]
    file delete -force $scratch
    foreach source $model::sources {
        file mkdir [file join $scratch [file dirname $source]]
        file copy [file join $real $source] [file join $scratch $source]
    }
    set work [file join $scratch build model obj]
    file mkdir $work
    set executable [file join $work lofas_model]
    set channel [open $executable w]
    puts $channel "#!/bin/sh"
    close $channel
    file attributes $executable -permissions 0755
    set model::root $scratch
    if {$stamped} {
        set channel [open [file join $scratch build model sources.txt] w]
        puts -nonewline $channel [model::source_text]
        close $channel
    }
    return $scratch
}

set saved_root $model::root

test prebuilt-same {a build from the same sources is reused} -body {
    set scratch [scratch_root 1]
    string equal [model::prebuilt] [file join $scratch build model obj lofas_model]
} -cleanup {
    set model::root $saved_root
} -result 1

test prebuilt-changed {a changed source is not run on the old build} -body {
    set scratch [scratch_root 1]
    set channel [open [file join $scratch rtl lofas_dwa.sv] a]
    puts $channel "// changed"
    close $channel
    model::prebuilt
} -cleanup {
    set model::root $saved_root
} -result {}

test prebuilt-unstamped {a build without its sources beside it is not reused} -body {
    scratch_root 0
    model::prebuilt
} -cleanup {
    set model::root $saved_root
} -result {}

test prebuilt-missing {no build at all} -body {
    set scratch [scratch_root 1]
    file delete [file join $scratch build model obj lofas_model]
    model::prebuilt
} -cleanup {
    set model::root $saved_root
} -result {}

cleanupTests
