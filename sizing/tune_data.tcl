# ------------------------------------------------------------------
# tune_data.tcl   Measured inputs of the tuning study
# ------------------------------------------------------------------

namespace eval tune_data {
    variable corners {tt slow fast slow_cold fast_hot_low slow_mos_fast_rc fast_mos_slow_rc}

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Kinds of data file
    # Each kind names its configuration, its bench and the figure names
    # it keeps, and writes sizing/tune/KIND_CORNER.txt. A kind with codes
    # needs each of its stems with every code from 0, one with cells and
    # currents needs STEM_CELL_iCURRENT for each of them, one with mirrors
    # and voltages needs STEM_MIRROR and iout_ma_vVOLTAGE_MIRROR for each
    # of them, and one with none of these needs its names as they stand.
    # The three banks share one bench. The mirror kind keeps the three
    # tail mirrors and leaves out mirror_1x8, which the VCO doesn't use.
    variable kinds {
        capbank_4b_m35 {
            config  signoff/primitives_crossings.toml
            bench   capbank_ac
            keep    {^cdiff_ff_capbank_4b_m35_c[0-9]+$ ^q_capbank_4b_m35_c[0-9]+$}
            needed  {cdiff_ff_capbank_4b_m35_c q_capbank_4b_m35_c}
            codes   16
        }
        capbank_4b_m45 {
            config  signoff/primitives_crossings.toml
            bench   capbank_ac
            keep    {^cdiff_ff_capbank_4b_m45_c[0-9]+$ ^q_capbank_4b_m45_c[0-9]+$}
            needed  {cdiff_ff_capbank_4b_m45_c q_capbank_4b_m45_c}
            codes   16
        }
        capbank_3b_m35 {
            config  signoff/primitives_crossings.toml
            bench   capbank_ac
            keep    {^cdiff_ff_capbank_3b_m35_c[0-9]+$ ^q_capbank_3b_m35_c[0-9]+$}
            needed  {cdiff_ff_capbank_3b_m35_c q_capbank_3b_m35_c}
            codes   8
        }
        pair {
            config   signoff/tune.toml
            bench    tune_pair_cap
            keep     {^cdiff_ff_xpair_[0-9a-z_]+_i[0-9]+$ ^gdiff_ms_xpair_[0-9a-z_]+_i[0-9]+$ ^vtail_v_xpair_[0-9a-z_]+_i[0-9]+$}
            needed   {cdiff_ff gdiff_ms vtail_v}
            codes    0
            cells    {xpair_2x16 xpair_2x8_w2 xpair_2x16_w15 xpair_2x16_w2 xpair_2x24_w2}
            currents {500 1000 1500 2000 2500 3000 3500 4000}
        }
        varactor {
            config  signoff/primitives_crossings.toml
            bench   {varpair_cv varpair_lscv}
            keep    {^cvs_ ^q_varpair_s1_n8_}
            needed  {}
            codes   0
        }
        mirror {
            config   signoff/primitives_crossings.toml
            bench    ratio
            keep     {^ratio_err_pct_mirror_2x(48|60|70)$ ^iout_ma_v[0-9]+_mirror_2x(48|60|70)$
                      ^vref_mirror_2x(48|60|70)$}
            needed   {vref ratio_err_pct}
            codes    0
            mirrors  {mirror_2x48 mirror_2x60 mirror_2x70}
            voltages {0100 0150 0200 0250 0300 0350 0400 0450 0500 0550 0600 0650 0700
                      0750 0800 0850 0900 0950 1000}
        }
    }

    variable default_kinds {capbank_4b_m35 capbank_4b_m45 capbank_3b_m35 pair}

    variable usage "usage: tclsh sizing/tune_data.tcl ?-kind [join [dict keys $kinds] |]? ... ?-schematic? ?CORNER ...?"

    variable watched {layout cells benches signoff}
}

source [file join [file dirname [file normalize [info script]]] .. checks textfile.tcl]

proc tune_data::kind_field {kind field} {
    variable kinds
    return [dict get $kinds $kind $field]
}

proc tune_data::needed_names {kind} {
    variable kinds
    set needed [kind_field $kind needed]
    set codes  [kind_field $kind codes]
    if {[dict exists $kinds $kind cells]} {
        set names {}
        foreach cell [kind_field $kind cells] {
            foreach current [kind_field $kind currents] {
                foreach stem $needed {
                    lappend names ${stem}_${cell}_i$current
                }
            }
        }
        return $names
    }
    if {[dict exists $kinds $kind mirrors]} {
        set names {}
        foreach mirror [kind_field $kind mirrors] {
            foreach stem $needed {
                lappend names ${stem}_$mirror
            }
            foreach voltage [kind_field $kind voltages] {
                lappend names iout_ma_v${voltage}_$mirror
            }
        }
        return $names
    }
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
proc tune_data::commit {} {
    variable watched
    lassign [textfile::commit [pwd] $watched] head dirty
    return [expr {$dirty ? "$head-dirty" : $head}]
}

# Kinds that share their benches, in the order chosen
# The kinds of a group are read from one run and written together or
# not at all.
proc tune_data::groups {chosen_kinds} {
    set groups {}
    foreach kind $chosen_kinds {
        set key [list [kind_field $kind config] [kind_field $kind bench]]
        dict lappend groups $key $kind
    }
    return [dict values $groups]
}

# Every bench of a group once, then the figures of each of its kinds
# A kind may take figures from several benches. A name that two of them
# print fails, as one printed twice in one log does.
proc tune_data::run {group corner schematic} {
    set commands {}
    set folders  {}
    foreach bench [kind_field [lindex $group 0] bench] {
        lassign [run_bench [lindex $group 0] $bench $corner $schematic] words folder
        lappend commands $words
        lappend folders  $folder
    }
    set where "[join [lmap words $commands {join $words}] {, }] at $corner"

    set tables {}
    foreach kind $group {
        set figures {}
        foreach words $commands folder $folders {
            dict for {name value} [log_figures $folder $kind] {
                if {[dict exists $figures $name]} {
                    error "$name is printed by [join $words] and by an earlier bench"
                }
                dict set figures $name $value
            }
        }
        check_figures $figures $kind $where
        dict set tables $kind $figures
    }
    return [list $commands $tables]
}

# One signoff sim, giving its run folder
# signoff prints a shortened summary, so the figures are read from the
# run's own logs, in the folder it names. A log older than the run is
# left from an earlier one and fails.
proc tune_data::run_bench {kind bench corner schematic} {
    set words [command $kind $bench $corner $schematic]
    # The kernel stamps a file from a clock that can lag this one by a
    # tick, so a log written just after a second boundary may carry the
    # second before. A log from that second counts as this run's.
    set start [expr {[clock seconds] - 1}]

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
    return [list $words $run_folder]
}

# Figures of one kind in the deck's log and the post script's
proc tune_data::log_figures {run_folder kind} {
    set figures  [read_figures [file join $run_folder run.log] $kind]
    set post_log [file join $run_folder post.log]
    if {[file isfile $post_log]} {
        dict for {name value} [read_figures $post_log $kind] {
            if {[dict exists $figures $name]} {
                error "$post_log: $name is printed by the deck too"
            }
            dict set figures $name $value
        }
    }
    return $figures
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

# Whole files or none
# Every text goes to a temporary file beside its target, and the
# temporaries are renamed over the targets once all are written, so a
# failure leaves neither half a file nor part of a group.
proc tune_data::write_files {texts} {
    set temporaries {}
    if {[catch {
        dict for {path text} $texts {
            file mkdir [file dirname $path]
            lappend temporaries $path.part
            set channel [open $path.part w]
            puts -nonewline $channel $text
            close $channel
        }
    } message]} {
        file delete {*}$temporaries
        error $message
    }
    foreach path [dict keys $texts] {
        file rename -force $path.part $path
    }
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
                if {$kind ni $chosen_kinds} {
                    lappend chosen_kinds $kind
                }
            }
            -schematic {
                set schematic 1
            }
            default {
                if {$word ni $corners} {
                    puts stderr "tune_data: unknown corner \"$word\"\n$usage"
                    return 1
                }
                if {$word ni $chosen_corners} {
                    lappend chosen_corners $word
                }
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
        set groups [groups $chosen_kinds]
        foreach corner $chosen_corners {
            foreach group $groups {
                set started [clock seconds]
                lassign [run $group $corner $schematic] commands tables
                set seconds [expr {[clock seconds] - $started}]

                set texts  {}
                set counts {}
                dict for {kind figures} $tables {
                    set path [file join sizing tune ${kind}_$corner.txt]
                    dict set texts  $path [file_text $commands $commit $figures]
                    dict set counts $path [dict size $figures]
                }
                write_files $texts
                dict for {path count} $counts {
                    puts "$path: $count figures in $seconds s"
                }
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
