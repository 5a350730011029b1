# ------------------------------------------------------------------
# tune_data.tcl   Measured inputs of the tuning study
# ------------------------------------------------------------------

namespace eval tune_data {
    variable usage "usage: tclsh sizing/tune_data.tcl ?-kind capbank|fixed|varactor? ... ?-schematic? ?CORNER ...?"

    variable corners {tt slow fast slow_cold fast_hot_low slow_mos_fast_rc fast_mos_slow_rc}

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Kinds of data file
    # Each kind names its configuration, its bench and the figure names
    # it keeps. A kind with codes needs each of its stems with every code
    # from 0, and one without needs its names as they stand.
    variable kinds {
        capbank {
            config  signoff/primitives_crossings.toml
            bench   capbank_ac
            keep    {^cdiff_ff_capbank_4b_c ^q_capbank_4b_c}
            needed  {cdiff_ff_capbank_4b_c q_capbank_4b_c}
            codes   16
        }
        fixed {
            config  signoff/tune.toml
            bench   tune_pair_cap
            keep    {^cdiff_ff_pair$ ^gdiff_ms_pair$}
            needed  {cdiff_ff_pair gdiff_ms_pair}
            codes   0
        }
        varactor {
            config  signoff/primitives_crossings.toml
            bench   {varpair_cv varpair_lscv}
            keep    {^cvs_ ^q_varpair_s1_n8_}
            needed  {}
            codes   0
        }
    }

    variable default_kinds {capbank fixed}

    variable watched {layout cells benches signoff}
}

proc tune_data::kind_field {kind field} {
    variable kinds
    return [dict get $kinds $kind $field]
}

proc tune_data::needed_names {kind} {
    set needed [kind_field $kind needed]
    set codes  [kind_field $kind codes]
    if {!$codes} {
        return $needed
    }
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        foreach stem $needed {
            lappend names $stem$code
        }
    }
    return $names
}

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

# Kept "name = number" lines of one log, in the order printed
# A kept name with a value that is not a number, or printed twice,
# fails, so a garbled or nan figure never drops out quietly.
proc tune_data::read_figures {path kind} {
    variable number_pattern
    if {![file isfile $path]} {
        error "no log at $path"
    }
    set channel [open $path r]
    set text    [read $channel]
    close $channel

    set patterns [kind_field $kind keep]
    set figures  {}
    set number   0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set kept 0
        foreach pattern $patterns {
            if {[regexp $pattern $name]} {
                set kept 1
                break
            }
        }
        if {!$kept} {
            continue
        }
        if {![regexp $number_pattern $value]} {
            error "$path:$number: $name is not a number: \"$value\""
        }
        if {[dict exists $figures $name]} {
            error "$path:$number: $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of one kind, complete or an error
# A kind with a list of names takes no other name, so a code past the
# last fails. The varactor bench has no fixed list, so each of its
# prefixes must give at least one figure.
proc tune_data::check_figures {figures kind where} {
    if {![dict size $figures]} {
        error "$where: no figure of kind $kind"
    }
    set needed [needed_names $kind]
    foreach name $needed {
        if {![dict exists $figures $name]} {
            error "$where: $name missing"
        }
    }
    if {[llength $needed]} {
        foreach name [dict keys $figures] {
            if {$name ni $needed} {
                error "$where: unexpected figure $name"
            }
        }
    }
    foreach pattern [kind_field $kind keep] {
        set matched 0
        foreach name [dict keys $figures] {
            if {[regexp $pattern $name]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            error "$where: no figure matching $pattern"
        }
    }
}

# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------

proc tune_data::command {kind bench corner schematic} {
    set words [list signoff sim [kind_field $kind config] $bench \
                   --corner $corner --samples 0]
    if {$schematic} {
        lappend words --schematic
    }
    return $words
}

# Commit of the sources, with -dirty for changes under the watched folders
# Untracked files count, because a new bench is untracked until it is
# committed.
proc tune_data::commit {} {
    variable watched
    if {[catch {exec git rev-parse --short HEAD} head]} {
        error "git rev-parse failed: $head"
    }
    if {[catch {exec git status --porcelain -- {*}$watched} changes]} {
        error "git status failed: $changes"
    }
    if {[string trim $changes] ne ""} {
        append head -dirty
    }
    return $head
}

# Every bench of a kind, then their figures
# A kind may take figures from several benches. A name that two of them
# print fails, as one printed twice in one log does.
proc tune_data::run {kind corner schematic} {
    set commands {}
    set figures  {}
    foreach bench [kind_field $kind bench] {
        lassign [run_bench $kind $bench $corner $schematic] words found
        lappend commands $words
        dict for {name value} $found {
            if {[dict exists $figures $name]} {
                error "$name is printed by [join $words] and by an earlier bench"
            }
            dict set figures $name $value
        }
    }
    check_figures $figures $kind "[join [lmap words $commands {join $words}] {, }] at $corner"
    return [list $commands $figures]
}

# One signoff sim, then its figures
# signoff prints a shortened summary, so the figures are read from the
# run's own logs, in the folder it names. A log older than the run is
# left from an earlier one and fails.
proc tune_data::run_bench {kind bench corner schematic} {
    set words [command $kind $bench $corner $schematic]
    set start [clock seconds]

    if {[catch {exec {*}$words 2>@1} output]} {
        error "[join $words] failed:\n$output"
    }
    if {![regexp -line {runs in (\S+)$} $output -> folder]} {
        error "[join $words] named no run folder:\n$output"
    }
    set run_folder [file join $folder $bench $corner]
    set run_log    [file join $run_folder run.log]
    if {![file isfile $run_log]} {
        error "[join $words] left no log at $run_log"
    }
    if {[file mtime $run_log] < $start} {
        error "$run_log is older than the run of [join $words]"
    }

    set figures [read_figures $run_log $kind]
    set post_log [file join $run_folder post.log]
    if {[file isfile $post_log]} {
        dict for {name value} [read_figures $post_log $kind] {
            if {[dict exists $figures $name]} {
                error "$post_log: $name is printed by the deck too"
            }
            dict set figures $name $value
        }
    }
    return [list $words $figures]
}

# ------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------

proc tune_data::file_text {commands commit figures} {
    set lines [list "# generated by sizing/tune_data.tcl"]
    foreach words $commands {
        lappend lines "# from: [join $words]"
    }
    lappend lines "# at commit $commit"
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    return "[join $lines \n]\n"
}

# Whole file or none
# The text goes to a temporary file beside the target and is renamed
# over it, so a failure never leaves half a file.
proc tune_data::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.part"
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc tune_data::main {arguments} {
    variable usage
    variable corners
    variable kinds
    variable default_kinds

    # Options
    set chosen_kinds   {}
    set chosen_corners {}
    set schematic      0
    for {set i 0} {$i < [llength $arguments]} {incr i} {
        set word [lindex $arguments $i]
        switch -- $word {
            -kind {
                incr i
                set kind [lindex $arguments $i]
                if {![dict exists $kinds $kind]} {
                    puts stderr "tune_data: unknown kind \"$kind\"\n$usage"
                    return 1
                }
                lappend chosen_kinds $kind
            }
            -schematic {
                set schematic 1
            }
            default {
                if {$word ni $corners} {
                    puts stderr "tune_data: unknown corner \"$word\"\n$usage"
                    return 1
                }
                lappend chosen_corners $word
            }
        }
    }
    if {![llength $chosen_kinds]} {
        set chosen_kinds $default_kinds
    }
    if {![llength $chosen_corners]} {
        set chosen_corners $corners
    }

    # Runs, one at a time
    # Two runs of one bench would share signoff's folder for that bench.
    if {[catch {
        cd [file dirname [file dirname [file normalize [info script]]]]
        set commit [commit]
        foreach corner $chosen_corners {
            foreach kind $chosen_kinds {
                set started [clock seconds]
                lassign [run $kind $corner $schematic] commands figures
                set path [file join sizing tune ${kind}_$corner.txt]
                write_file $path [file_text $commands $commit $figures]
                puts "$path: [dict size $figures] figures in [expr {[clock seconds] - $started}] s"
            }
        }
    } message]} {
        puts stderr "tune_data: $message"
        return 1
    }
    return 0
}

if {[info script] eq $::argv0} {
    exit [tune_data::main $::argv]
}
