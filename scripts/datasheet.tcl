# the datasheet's curves from the model at typical, outside ci

source [file join [file dirname [file normalize [info script]]] model_spectrum.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/lofas.toml
    variable bench model_spectrum
    variable corner typical
    variable sample 1
    variable runs [file join build signoff]
    variable table [file join doc sndr_sweep.rst]
    variable pictures [file join doc datasheet]

    variable levels {-80 -75 -70 -65 -60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10 -5 -3 0}

    # a tone's lobe under this is the transform's rounding: the loop let
    # nothing of the input through
    variable rounding_dbfs -200.0

    variable width 640
    variable height 400
}

proc datasheet::is_number {value} {
    return [records::is_number $value]
}

# the commit, marked when anything but this script's own output differs from it
proc datasheet::commit {} {
    variable root
    variable table
    variable pictures
    set commit [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- . ":!$table" ":!$pictures"]
    if {$changed ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc datasheet::run_dir {} {
    variable root
    variable runs
    return [file join $root $runs datasheet_params]
}

# the folder of the one run that the curves take
proc datasheet::sample_dir {} {
    variable bench
    variable corner
    variable sample
    set found [glob -nocomplain -types d [file join [run_dir] spec $bench ${corner}_sample_$sample]]
    if {[llength $found] != 1} {
        error "no run of $bench at $corner, sample $sample, under [run_dir]; see [run_dir].log (make sweep)"
    }
    return [lindex $found 0]
}

# "name value" lines as model::write_params leaves them; every parameter the
# model takes must be there, once, as a number
proc datasheet::read_params {path} {
    set result [dict create]
    set number 0
    foreach line [split [records::text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2} {
            error "$path line $number is not a name and a value: $line"
        }
        lassign $line name value
        if {[dict exists $result $name]} {
            error "$path gives $name twice"
        }
        if {![is_number $value]} {
            error "$path line $number: $name is not a number: $value"
        }
        dict set result $name $value
    }
    foreach name [dict keys $model::ideal] {
        if {![dict exists $result $name]} {
            error "$path lacks $name"
        }
    }
    return $result
}

# "name = value" lines of a bench's log; other lines are left alone
proc datasheet::figures {text} {
    return [records::figures $text]
}

proc datasheet::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}

# process, temperature, supply and seed of a run, from signoff's header
proc datasheet::corner_of {text} {
    set result [dict create]
    foreach {name pattern} {
        process {cornerMOSlv\.lib\s+mos_([a-z]{2})}
        temp_c {(?n)^\.temp\s+(\S+)}
        vdd_v {(?n)^\.param\s+vdd\s*=\s*(\S+)}
    } {
        if {![regexp $pattern $text -> value]} {
            error "the header gives no $name"
        }
        dict set result $name $value
    }
    foreach name {temp_c vdd_v} {
        if {![is_number [dict get $result $name]]} {
            error "the header's $name is not a number: [dict get $result $name]"
        }
    }
    dict set result seed [expr {[regexp {(?n)^\.option\s.*\mseed=(\d+)} $text -> seed] ? $seed : "none"}]
    return $result
}

proc datasheet::corner_words {found} {
    variable corner
    return [format "%s (%s, %g V, %g C)" $corner [dict get $found process] [dict get $found vdd_v] \
        [dict get $found temp_c]]
}

proc datasheet::timestamp {} {
    return [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]
}

# the parameter decks and model_spectrum at typical, through signoff sim; its
# command, commit, times and exit beside the folder
proc datasheet::run_parameters {} {
    variable root
    variable config
    variable bench
    variable corner
    variable runs
    set out [run_dir]
    set command [list signoff sim $config $bench --corner $corner -j 3 --out [file join $runs datasheet_params]]
    set status [dict create command [join $command] commit [commit] started [timestamp]]
    records::write $out.run $status\n
    puts "parameters: [join $command]"
    cd $root

    # a missed row makes signoff exit non-zero, so the bench's own log decides
    set code [catch {exec {*}$command > $out.log 2>@1} message options]
    dict set status exit [expr {$code ? [lindex [dict get $options -errorcode] end] : 0}]
    dict set status finished [timestamp]
    records::write $out.run $status\n
    return $status
}

proc datasheet::read_status {} {
    set path [run_dir].run
    set status [records::text $path]
    if {[catch {dict size $status}] || ![dict exists $status command] || ![dict exists $status commit]
        || ![dict exists $status started]} {
        error "unreadable run status $path"
    }
    if {![dict exists $status finished]} {
        error "the parameter run of [dict get $status started] did not finish"
    }
    return $status
}

# what the curves take from the run: the model's parameters, its figures,
# its corner and the model
proc datasheet::run_results {} {
    set dir [sample_dir]
    set log [file join $dir command.log]
    set text [records::text $log]
    if {[regexp -line {^model_spectrum: .*$} $text complaint]} {
        error "the parameter run failed: $complaint"
    }
    set figures [figures $text]
    foreach name {sndr_low_db unit_sigma_pct spur_scale spur_scaled_sigma_pct spur_scaled_clear
            spur_scaled_from_pattern} {
        figure $figures $name
    }
    # the model that the run took: make model's, or its own build
    set executable [model::build $dir]
    return [dict create dir $dir figures $figures executable $executable \
        params [read_params [file join $dir low.params]] \
        corner [corner_of [records::text [file join $dir header.spice]]]]
}

proc datasheet::amplitude {level} {
    return [expr {pow(10.0, $level / 20.0)}]
}

# model_spectrum's record, so that the -3 dBFS point repeats its sndr_low_db
proc datasheet::record {results dir level frequency} {
    return [model_spectrum::record [dict get $results executable] $dir [dict get $results params] \
        [list sine [amplitude $level] $frequency] level$level pseudo]
}

proc datasheet::first_line {message} {
    return [string trim [lindex [split $message \n] 0]]
}

# each level as {level tone sndr sfdr}, {level none} where no tone came
# through, or {level failed reason}; two records a transform, one alone
# where its partner failed
proc datasheet::sweep_levels {results dir} {
    variable levels
    variable rounding_dbfs
    namespace upvar ::model_spectrum count count fs fs band band low tone
    lassign [model::coherent $tone $count] bin frequency
    set last [spectrum::band_bin $count $fs $band]
    set rows {}
    foreach {first second} $levels {
        set pair [list $first]
        if {$second ne ""} {
            lappend pair $second
        }
        set records [dict create]
        set failures [dict create]
        foreach level $pair {
            if {[catch {record $results $dir $level $frequency} samples]} {
                dict set failures $level [first_line $samples]
            } else {
                dict set records $level $samples
            }
        }
        set powers [dict create]
        set good [dict keys $records]
        if {[llength $good] == 2} {
            if {[catch {spectrum::power_pair {*}[dict values $records]} both]} {
                foreach level $good {
                    dict set failures $level [first_line $both]
                }
            } else {
                foreach level $good value $both {
                    dict set powers $level $value
                }
            }
        } elseif {[llength $good] == 1} {
            if {[catch {spectrum::power [dict get $records $good]} one]} {
                dict set failures $good [first_line $one]
            } else {
                dict set powers $good $one
            }
        }
        foreach level $pair {
            if {[dict exists $powers $level]
                && [catch {spectrum::analyse [dict get $powers $level] $bin $last} found]} {
                dict set failures $level [first_line $found]
            }
            if {[dict exists $failures $level]} {
                set row [list $level failed [dict get $failures $level]]
                puts "$level dBFS: failed: [dict get $failures $level]"
            } elseif {[dict get $found signal_dbfs] < $rounding_dbfs} {
                set row [list $level none]
                puts [format "%s dBFS: no tone, its lobe reads %.1f dBFS" $level [dict get $found signal_dbfs]]
            } else {
                set row [list $level [format %.2f [dict get $found signal_dbfs]] \
                    [format %.2f [dict get $found sndr_db]] [format %.2f [dict get $found sfdr_db]]]
                puts "$level dBFS: tone [lindex $row 1] dBFS, sndr [lindex $row 2] dB, sfdr [lindex $row 3] dB"
            }
            lappend rows $row
        }
    }
    return $rows
}

proc datasheet::measured {rows} {
    return [lsearch -all -inline -not -regexp -index 1 $rows {^(failed|none)$}]
}

# the largest sndr of the rows with a tone, as {sndr level}
proc datasheet::peak {rows} {
    set best ""
    foreach row [measured $rows] {
        lassign $row level tone sndr
        if {$best eq "" || $sndr > [lindex $best 0]} {
            set best [list $sndr $level]
        }
    }
    if {$best eq ""} {
        error "no point of the sweep holds a tone"
    }
    return $best
}

proc datasheet::table_row {row} {
    lassign $row level tone sndr sfdr
    switch -- $tone {
        failed {
            return "   $level, \"failed: [string map {\" ''} $sndr]\", \"\", \"\""
        }
        none {
            return "   $level, \"none\", \"\", \"\""
        }
    }
    return "   $level, $tone, $sndr, $sfdr"
}

proc datasheet::table_text {rows status corner} {
    variable rounding_dbfs
    variable sample
    namespace upvar ::model_spectrum count count settle settle band band low tone
    lassign [model::coherent $tone $count] bin frequency
    set words [corner_words $corner]
    set lines [list \
        ".. generated by `make sweep` (tclsh scripts/datasheet.tcl sweep) on commit [dict get $status commit], $words; edits are overwritten" \
        "" \
        "SNDR against input level" \
        "========================" \
        "" \
        "Generated by ``make sweep`` (``tclsh scripts/datasheet.tcl sweep``) on commit\
            [dict get $status commit]. The real-number model at $words, mismatch sample\
            $sample (seed [dict get $corner seed]), with the parameters that the decks measured in\
            ``[dict get $status command]``, started [dict get $status started]. Pseudo DWA, a\
            [format %.2f [expr {$frequency / 1e3}]] kHz sine, 2^[expr {int(log($count) / log(2))}]\
            cycles after $settle, Blackman-Harris window, SNDR and SFDR over\
            [format %g [expr {$band / 1e3}]] kHz."]
    if {[llength [measured $rows]] > 0} {
        lassign [peak $rows] best where
        lappend lines "" "Peak SNDR $best dB at $where dBFS."
    }
    if {[llength [lsearch -all -index 1 $rows none]] > 0} {
        lappend lines "" "Where the tone reads none, its lobe lay under [format %g $rounding_dbfs] dBFS, at the\
            transform's rounding, so the loop let nothing of the input through and SNDR and SFDR\
            are not defined."
    }
    lappend lines "" ".. csv-table::" \
        "   :header: \"Level (dBFS)\", \"Tone (dBFS)\", \"SNDR (dB)\", \"SFDR (dB)\"" ""
    foreach row $rows {
        lappend lines [table_row $row]
    }
    return [join $lines \n]\n
}

# the rows of a table that table_text wrote, as sweep_levels gives them
proc datasheet::read_table {path} {
    set rows {}
    set seen [dict create]
    set inside 0
    set number 0
    foreach line [split [records::text $path] \n] {
        incr number
        if {[string trim $line] eq ".. csv-table::"} {
            set inside 1
            continue
        }
        if {!$inside || [string trim $line] eq "" || [regexp {^\s+:} $line]} {
            continue
        }
        if {[regexp {^   (\S+), "failed: (.*)", "", ""$} $line -> level reason]} {
            set row [list $level failed $reason]
        } elseif {[regexp {^   (\S+), "none", "", ""$} $line -> level]} {
            set row [list $level none]
        } elseif {[regexp {^   (\S+), (\S+), (\S+), (\S+)$} $line -> level tone sndr sfdr]
                && [is_number $tone] && [is_number $sndr] && [is_number $sfdr]} {
            set row [list $level $tone $sndr $sfdr]
        } else {
            error "$path line $number is not a row of the sweep: $line"
        }
        if {![is_number $level]} {
            error "$path line $number: the level is not a number: $level"
        }
        if {[dict exists $seen $level]} {
            error "$path gives $level dBFS twice"
        }
        dict set seen $level 1
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no rows of the sweep"
    }
    return $rows
}

proc datasheet::sweep {} {
    variable root
    variable table
    variable runs
    set status [run_parameters]
    set results [run_results]
    set dir [file join $root $runs datasheet_sweep]
    file delete -force $dir
    file mkdir $dir
    set rows [sweep_levels $results $dir]

    records::write [file join $root $table] [table_text $rows $status [dict get $results corner]]
    set failed [llength [lsearch -all -index 1 $rows failed]]
    set point [lsearch -exact -inline -index 0 $rows -3]
    if {[llength [measured [list $point]]] > 0} {
        puts "the -3 dBFS point reads [lindex $point 2] dB, model_spectrum's own sndr_low_db\
            [figure [dict get $results figures] sndr_low_db] dB"
    }
    puts "$table written: [llength $rows] levels, $failed failed"
    return $failed
}

proc datasheet::gnuplot {script path} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    records::write $path.gp $script
    file delete $path
    if {[catch {exec gnuplot $path.gp 2>@1} output] || [string trim $output] ne ""} {
        error "gnuplot failed on $path.gp: [string trim $output]"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    return $path
}

# gd's png terminal: without cairo's antialiasing a noisy spectrum packs to
# about half the size
proc datasheet::terminal {title} {
    variable width
    variable height
    return [join [list \
        "set terminal png size $width,$height font 'DejaVuSans,9' noenhanced" \
        "set title [quote $title]" \
        "set grid lc rgb '#dddddd'" \
        "set key top right opaque"] \n]
}

proc datasheet::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# the output spectrum at -3 dBFS over the whole first nyquist zone
proc datasheet::plot_spectrum {results out} {
    namespace upvar ::model_spectrum count count fs fs band band low tone
    lassign [model::coherent $tone $count] bin frequency
    set data [model_spectrum::check_spectrum [file join [dict get $results dir] spectra low_pseudo.txt]]
    set title [format "Model output at -3 dBFS, %.2f kHz, pseudo DWA\n%s, Blackman-Harris window, 2^%d points" \
        [expr {$frequency / 1e3}] [corner_words [dict get $results corner]] [expr {int(log($count) / log(2))}]]
    set script [join [list [terminal $title] \
        "set output [quote $out]" \
        "set logscale x" \
        "set xrange \[1e3:[expr {$fs / 2}]\]" \
        "set yrange \[-160:0\]" \
        "set format x '%.0s%c'" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel 'power in a bin (dBFS)'" \
        "set arrow from $band, graph 0 to $band, graph 1 nohead dt 2 lc rgb '#c00000'" \
        "set label '[format %g [expr {$band / 1e3}]] kHz band edge' at $band, graph 0.93 left offset 0.5,0 tc rgb '#c00000'" \
        "plot [quote $data] every ::1 using 1:2 with lines lw 1 lc rgb '#1f4e9c' notitle"] \n]
    return [gnuplot $script $out]
}

proc datasheet::plot_sweep {rows corner out} {
    namespace upvar ::model_spectrum band band
    set good [measured $rows]
    lassign [peak $rows] best where
    set data [file rootname $out].dat
    set lines {}
    set lowest -20.0
    foreach row [lsort -real -index 0 $good] {
        lappend lines "[lindex $row 0] [lindex $row 2]"
        set lowest [expr {min($lowest, [lindex $row 2])}]
    }
    set bottom [expr {10 * floor($lowest / 10.0) - 10}]
    records::write $data [join $lines \n]\n
    set title "Model SNDR against input level, [corner_words $corner]\npeak $best dB at $where dBFS"
    set none [lmap row [lsearch -all -inline -index 1 $rows none] {lindex $row 0}]
    if {[llength $none] > 0} {
        append title ", no tone through at [join [lsort -real $none] {, }] dBFS"
    }
    set failed [llength [lsearch -all -index 1 $rows failed]]
    if {$failed == 1} {
        append title ", 1 point failed"
    } elseif {$failed > 1} {
        append title ", $failed points failed"
    }
    set script [join [list [terminal $title] \
        "set output [quote $out]" \
        "set xrange \[-85:5\]" \
        "set yrange \[$bottom:80\]" \
        "set xtics 10" \
        "set xlabel 'input level (dBFS)'" \
        "set ylabel 'SNDR over [format %g [expr {$band / 1e3}]] kHz (dB)'" \
        "plot [quote $data] using 1:2 with linespoints pt 7 ps 0.6 lw 1.5 lc rgb '#1f4e9c' notitle"] \n]
    return [gnuplot $script $out]
}

# plain against pseudo dwa at -40 dBFS over the band; plain is drawn last so
# that its tones show above pseudo's floor
proc datasheet::plot_dwa {plain pseudo title out} {
    namespace upvar ::model_spectrum band band
    model_spectrum::check_spectrum $plain
    model_spectrum::check_spectrum $pseudo
    set script [join [list [terminal $title] \
        "set output [quote $out]" \
        "set xrange \[0:[expr {$band / 1e3}]\]" \
        "set yrange \[-160:-30\]" \
        "set xlabel 'frequency (kHz)'" \
        "set ylabel 'power in a bin (dBFS)'" \
        "plot [quote $pseudo] every ::1 using (\$1 / 1e3):2 with lines lw 1 lc rgb '#1f4e9c' title 'pseudo DWA', \\" \
        "     [quote $plain] every ::1 using (\$1 / 1e3):2 with lines lw 1 lc rgb '#d95f02' title 'plain DWA'"] \n]
    return [gnuplot $script $out]
}

# the two dwa plots' titles from model_spectrum's figures: the mismatch, and
# plain dwa's largest spur or, with none clear of its floor, its largest lobe
proc datasheet::dwa_titles {figures} {
    namespace upvar ::model_spectrum count count small quiet_tone
    lassign [model::coherent $quiet_tone $count] bin frequency
    set head [format "Plain against pseudo DWA, -40 dBFS at %.2f kHz" [expr {$frequency / 1e3}]]

    set draw [format "%s, mismatch of the draw (unit sigma %.2f%%)" $head [figure $figures unit_sigma_pct]]
    set level [format "%.1f dBFS at %.1f kHz" [figure $figures spur_plain_dbfs] [figure $figures spur_plain_khz]]
    set gain [format "plain over pseudo %.1f dB" [figure $figures spur_gain_db]]
    if {[figure $figures spur_plain_clear]} {
        append draw "\nlargest plain DWA spur $level; $gain"
    } else {
        append draw "\nno plain DWA spur clear; largest lobe $level, $gain"
    }

    set scale [figure $figures spur_scale]
    set sigma [figure $figures spur_scaled_sigma_pct]
    if {[figure $figures spur_scaled_from_pattern]} {
        set what "a 0.1%% unit pattern"
    } else {
        set what "unit mismatch"
    }
    set scaled [format "%s, $what scaled by %s (sigma %.2f%%)" $head $scale $sigma]
    set level [format "%.1f dBFS at %.1f kHz" [figure $figures spur_scaled_plain_dbfs] \
        [figure $figures spur_scaled_plain_khz]]
    set gain [format "plain over pseudo %.1f dB" [figure $figures spur_gain_scaled_db]]
    if {[figure $figures spur_scaled_clear]} {
        append scaled [format "\nlargest plain DWA spur %s, %.1f dB clear; %s" $level \
            [figure $figures spur_scaled_plain_clear_db] $gain]
    } else {
        append scaled "\nno plain DWA spur clear at any scale tried; largest lobe $level, $gain"
    }
    return [list $draw $scaled]
}

proc datasheet::plots {} {
    variable root
    variable table
    variable pictures
    variable runs
    variable sample
    set status [read_status]
    set results [run_results]
    set rows [read_table [file join $root $table]]
    set figures [dict get $results figures]
    set spectra [file join [dict get $results dir] spectra]
    set work [file join $root $runs datasheet_plots]
    file delete -force $work
    file mkdir $work
    set folder [file join $root $pictures]
    file mkdir $folder

    set made {}
    set failures {}
    lassign [dwa_titles $figures] draw_title scaled_title
    set plans [list \
        spectrum_3dbfs.png [list plot_spectrum $results] \
        sndr_sweep.png [list plot_sweep $rows [dict get $results corner]] \
        dwa_draw.png [list plot_dwa [file join $spectra small_plain.txt] [file join $spectra small_pseudo.txt] \
            $draw_title] \
        dwa_scaled.png [list plot_dwa [file join $spectra scaled_plain.txt] [file join $spectra scaled_pseudo.txt] \
            $scaled_title]]
    foreach {name plan} $plans {
        set png [file join $work $name]
        if {[catch {{*}$plan $png} message]} {
            lappend failures "$name: [first_line $message]"
            continue
        }
        file copy -force $png [file join $folder $name]
        lappend made $name
        puts "[file join $pictures $name]: [file size $png] bytes"
    }

    set corner [corner_words [dict get $results corner]]
    set lines [list \
        "The PNGs here are generated by `make plots` (tclsh scripts/datasheet.tcl plots)." \
        "They come from the model_spectrum run of `make sweep`:" \
        "  [dict get $status command]" \
        "on commit [dict get $status commit], started [dict get $status started], at $corner," \
        "mismatch sample $sample (seed [dict get [dict get $results corner] seed]), and from $table." \
        "" \
        "spectrum_3dbfs.png  the model's output spectrum at -3 dBFS, pseudo DWA" \
        "sndr_sweep.png      SNDR against input level, from $table" \
        "dwa_draw.png        plain against pseudo DWA at -40 dBFS, unit mismatch of the draw" \
        "dwa_scaled.png      the same with the unit mismatch scaled as model_spectrum scales it"]
    foreach failure $failures {
        lappend lines "" "not made: $failure"
    }
    records::write [file join $folder README] [join $lines \n]\n
    foreach failure $failures {
        puts stderr "datasheet: $failure"
    }
    set bad [llength [lsearch -all -index 1 $rows failed]]
    if {$bad > 0} {
        puts stderr "datasheet: $bad points of $table failed"
    }
    return [expr {[llength $failures] + $bad}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            sweep {exit [expr {[datasheet::sweep] > 0}]}
            plots {exit [expr {[datasheet::plots] > 0}]}
            default {error "usage: tclsh scripts/datasheet.tcl sweep|plots"}
        }
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
