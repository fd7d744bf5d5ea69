package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
set scratch [file join [temporaryDirectory] records.[pid]]
file mkdir $scratch

proc text {name content} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $content
    close $channel
    return $path
}

test rows {blank lines are passed over, numbers kept as written} {
    records::numbers [text a "1 2.5e-3\n\n-3 4\n"] 2
} {{1 2.5e-3} {-3 4}}

test any-width {without a width every row is taken} {
    records::numbers [text b "1\n2 3\n"]
} {1 {2 3}}

test width {a row of another width fails} {
    list [catch {records::numbers [text c "1 2\n3\n"] 2} message] [string match "*line 2 holds 1 numbers, not 2*" $message]
} {1 1}

test nan {a nan fails} {
    list [catch {records::numbers [text d "1 nan\n"]} message] [string match "*line 1 is not a list of numbers*" $message]
} {1 1}

test word {a word fails} {
    list [catch {records::numbers [text e "1 2\nvalue 3\n"]} message] [string match "*line 2 is not a list of numbers*" $message]
} {1 1}

test missing {a missing file fails} {
    list [catch {records::numbers [file join $scratch nowhere]} message] [string match "no file*" $message]
} {1 1}

file delete -force $scratch


test figures-known {name = value lines read, other lines left alone} {
    records::figures "note: a line\nsndr_db = 65.5\n  sfdr_db = -84\nmean = 1e-3 extra"
} {sndr_db 65.5 sfdr_db -84}

test figures-garbled {a figure that is not a number fails} {
    list [catch {records::figures "sndr_db = 6x5"} message] $message
} {1 {figure sndr_db is not a number: 6x5}}

test figures-nan {nan and inf are not numbers} {
    list [catch {records::figures "sndr_db = nan"}] [catch {records::figures "sfdr_db = -Inf"}]
} {1 1}

cleanupTests
