# ------------------------------------------------------------------
# tune_data.test   Tests of the tuning data runner
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing tune_data.tcl]
set cases  [file join $here cases tune_data]

proc read_text {path} {
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Scratch tree
# The script works from the folder above its own and writes sizing/tune
# there, so a copy of it runs in a tree of its own and the real data
# files are never touched.
if {[info exists ::env(TMPDIR)]} {
    set temporary $::env(TMPDIR)
} else {
    set temporary /tmp
}
set scratch     [file join $temporary tune_data_[pid]]
set tree_script [file join $scratch sizing tune_data.tcl]
set tune_folder [file join $scratch sizing tune]
set bin         [file join $scratch bin]

file delete -force $scratch
file mkdir [file join $scratch sizing] [file join $scratch checks] $bin
file copy $script $tree_script
file copy [file join [file dirname $here] checks textfile.tcl] [file join $scratch checks]

# Fake signoff
# The plan in its folder gives, for each bench, the case of its run.log,
# the case of its post.log and how the run ends: ran, failed, unnamed
# (no folder in the output) or stale (a log an hour old). The logs are
# written rather than copied, since file copy keeps a case's old mtime.
set fake_signoff {#!@TCLSH@
set bin     [file dirname [file normalize [info script]]]
set channel [open [file join $bin plan] r]
set plan    [read $channel]
close $channel

set channel [open [file join $bin calls] a]
puts $channel $argv
close $channel

set bench  [lindex $argv 2]
set corner [lindex $argv [expr {[lsearch -exact $argv --corner] + 1}]]
set entry  [dict merge {run "" post "" outcome ran} [dict get $plan $bench]]

if {[dict get $entry outcome] eq "failed"} {
    puts stderr "ngspice: timestep too small in $bench at $corner"
    exit 1
}

# Logs
set folder [file join build signoff spec $bench $corner]
set texts  {run "" post ""}
file mkdir $folder
foreach {field log} {run run.log post post.log} {
    set case [dict get $entry $field]
    if {$case eq ""} {
        continue
    }
    set channel [open [file join @CASES@ $case.runlog] r]
    dict set texts $field [read $channel]
    close $channel
    set channel [open [file join $folder $log] w]
    puts -nonewline $channel [dict get $texts $field]
    close $channel
}
if {[dict get $entry outcome] eq "stale"} {
    file mtime [file join $folder run.log] [expr {[clock seconds] - 3600}]
}

# Shortened summary
foreach line [split [dict get $texts run] \n] {
    if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
        continue
    }
    if {[catch {format %.4g $value} short]} {
        set short $value
    }
    puts [format "  %-28s %s" $name $short]
}
if {[dict get $entry outcome] ne "unnamed"} {
    puts "Not a sign-off. Extracted netlists; runs in build/signoff/spec"
}
exit 0
}

# Fake git
# A file of changes in its folder makes the watched folders dirty.
set fake_git {#!@TCLSH@
set bin [file dirname [file normalize [info script]]]
if {[lindex $argv 0] eq "-C"} {
    set argv [lrange $argv 2 end]
}
switch -- [lindex $argv 0] {
    rev-parse {
        puts 0a1b2c3
    }
    status {
        set changes [file join $bin changes]
        if {[file exists $changes]} {
            set channel [open $changes r]
            puts -nonewline [read $channel]
            close $channel
        }
    }
    default {
        puts stderr "git: no fake for $argv"
        exit 1
    }
}
exit 0
}

foreach {name text} [list signoff $fake_signoff git $fake_git] {
    set path [file join $bin $name]
    write_text $path [string map [list @TCLSH@ [info nameofexecutable] @CASES@ [list $cases]] $text]
    file attributes $path -permissions 0755
}

set saved_path $::env(PATH)
set ::env(PATH) $bin:$::env(PATH)

# Fresh tree for one run
proc prepare {plan {changes ""}} {
    file delete -force [file join $::scratch build] $::tune_folder
    file delete [file join $::bin calls] [file join $::bin changes]
    write_text [file join $::bin plan] $plan
    if {$changes ne ""} {
        write_text [file join $::bin changes] $changes
    }
}

# Run the copied script as a program
proc run_tune {args} {
    lassign [chan pipe] reader writer
    set command [list [info nameofexecutable] $::tree_script {*}$args 2>@ $writer]
    set channel [open |$command r]
    set output  [read $channel]
    set code    0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            close $writer
            close $reader
            error $message
        }
    }
    close $writer
    set errors [read $reader]
    close $reader
    return [dict create code $code output [string trim $output] errors [string trim $errors]]
}

# What a run left behind
proc tune_files {} {
    return [lsort [glob -nocomplain -tails -directory $::tune_folder *]]
}

proc tune_text {name} {
    return [read_text [file join $::tune_folder $name]]
}

proc calls {} {
    set path [file join $::bin calls]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trim [read_text $path]] \n]
}

proc failure {run} {
    return [list [dict get $run code] [dict get $run output] [dict get $run errors] [tune_files]]
}

# Expected data file
# The kept lines of the case logs are printed as name = value already,
# so they are taken over as they stand.
proc expected_text {words commit cases pattern} {
    set lines [list "# generated by sizing/tune_data.tcl" "# from: $words" "# at commit $commit"]
    foreach case $cases {
        set text [read_text [file join $::cases $case.runlog]]
        lappend lines {*}[lsearch -all -inline -regexp [split $text \n] $pattern]
    }
    return "[join $lines \n]\n"
}

set bank_words  "signoff sim signoff/primitives_crossings.toml capbank_ac --corner tt --samples 0"
set pair_words  "signoff sim signoff/tune.toml tune_pair_cap --corner tt --samples 0"
set bank_cells  {capbank_4b_m35 capbank_4b_m45 capbank_3b_m35}
set mirror_words "signoff sim signoff/primitives_crossings.toml ratio --corner tt --samples 0"
set bank_usage  {usage: tclsh sizing/tune_data.tcl ?-kind capbank_4b_m35|capbank_4b_m45|capbank_3b_m35|pair|varactor|mirror? ... ?-schematic? ?CORNER ...?}

foreach cell $bank_cells {
    set bank_text($cell) [expected_text $bank_words 0a1b2c3 banks "^(cdiff_ff|q)_${cell}_c\[0-9\]+ = "]
}

set pair_cells    {xpair_2x16 xpair_2x8_w2 xpair_2x16_w15 xpair_2x16_w2 xpair_2x24_w2}
set pair_currents {500 1000 1500 2000 2500 3000 3500 4000}
set pair_text     [expected_text $pair_words 0a1b2c3 pair {^(cdiff_ff|gdiff_ms|vtail_v)_xpair_[0-9a-z_]+_i[0-9]+ = }]

set mirror_text [expected_text $mirror_words 0a1b2c3 mirror \
    {^(vref|ratio_err_pct|iout_ma_v[0-9]+)_mirror_2x(48|60|70) = }]

# Figure names of a data file, in order
proc table_names {name} {
    set names {}
    foreach line [lrange [split [string trim [tune_text $name]] \n] 3 end] {
        lappend names [lindex $line 0]
    }
    return $names
}

proc pair_names {} {
    set names {}
    foreach cell $::pair_cells {
        foreach current $::pair_currents {
            foreach stem {cdiff_ff gdiff_ms vtail_v} {
                lappend names ${stem}_${cell}_i$current
            }
        }
    }
    return [lsort $names]
}

proc code_names {cell codes} {
    set names {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend names cdiff_ff_${cell}_c$code q_${cell}_c$code
    }
    return $names
}

# Clean runs
test tune_data-1.1 {sixteen codes of capbank_4b_m35 are written with the header} -setup {
    prepare {capbank_ac {run banks post banks_post}}
} -body {
    set run [run_tune -kind capbank_4b_m35 tt]
    list [dict get $run code] [dict get $run errors] \
        [string match {sizing/tune/capbank_4b_m35_tt.txt: 32 figures in * s} [dict get $run output]] \
        [tune_files] [expr {[tune_text capbank_4b_m35_tt.txt] eq $bank_text(capbank_4b_m35)}] \
        [lindex [split [tune_text capbank_4b_m35_tt.txt] \n] 3]
} -result {0 {} 1 capbank_4b_m35_tt.txt 1 {cdiff_ff_capbank_4b_m35_c0 = 9.64127000e+01}}

test tune_data-1.2 {a 16-code table holds both stems of every code and nothing else} -setup {
    prepare {capbank_ac {run banks post banks_post}}
} -body {
    run_tune -kind capbank_4b_m45 tt
    list [expr {[table_names capbank_4b_m45_tt.txt] eq [code_names capbank_4b_m45 16]}] \
        [lindex [split [string trim [tune_text capbank_4b_m45_tt.txt]] \n] end]
} -result {1 {q_capbank_4b_m45_c15 = 2.74500000e+01}}

test tune_data-1.3 {pair figures of five cells at eight currents are written at full precision} -setup {
    prepare {tune_pair_cap {run pair}}
} -body {
    set run [run_tune -kind pair tt]
    list [dict get $run code] [dict get $run errors] \
        [string match {sizing/tune/pair_tt.txt: 120 figures in * s} [dict get $run output]] \
        [tune_files] [expr {[tune_text pair_tt.txt] eq $pair_text}] \
        [lindex [split [tune_text pair_tt.txt] \n] 3]
} -result {0 {} 1 pair_tt.txt 1 {vtail_v_xpair_2x16_i500 = 5.57091409e-01}}

test tune_data-1.4 {figures of post.log join those of run.log} -setup {
    prepare {tune_pair_cap {run pair_no_last post pair_post}}
} -body {
    set run [run_tune -kind pair tt]
    list [dict get $run code] [dict get $run errors] [expr {[tune_text pair_tt.txt] eq $pair_text}]
} -result {0 {} 1}

test tune_data-1.5 {corner and schematic reach signoff and the header} -setup {
    prepare {tune_pair_cap {run pair}}
} -body {
    set run [run_tune -kind pair -schematic slow_cold]
    list [dict get $run code] [calls] [tune_files] \
        [lindex [split [tune_text pair_slow_cold.txt] \n] 1]
} -result {0 {{sim signoff/tune.toml tune_pair_cap --corner slow_cold --samples 0 --schematic}} pair_slow_cold.txt {# from: signoff sim signoff/tune.toml tune_pair_cap --corner slow_cold --samples 0 --schematic}}

test tune_data-1.6 {changes under the watched folders mark the commit dirty} -setup {
    prepare {tune_pair_cap {run pair}} " M layout/tilers/capbank.tcl\n?? benches/tune/pair_cap.sp\n"
} -body {
    run_tune -kind pair tt
    lindex [split [tune_text pair_tt.txt] \n] 2
} -result {# at commit 0a1b2c3-dirty}

test tune_data-1.7 {no arguments run the banks and the pair at all seven corners} -setup {
    prepare {capbank_ac {run banks} tune_pair_cap {run pair}}
} -body {
    set run [run_tune]
    list [dict get $run code] [llength [calls]] [lrange [calls] 0 2] [llength [tune_files]] \
        [lsearch -all -inline [tune_files] *_fast_mos_slow_rc.txt] \
        [expr {[tune_text capbank_3b_m35_fast_mos_slow_rc.txt] eq [string map {{corner tt} {corner fast_mos_slow_rc}} $bank_text(capbank_3b_m35)]}]
} -result {0 14 {{sim signoff/primitives_crossings.toml capbank_ac --corner tt --samples 0} {sim signoff/tune.toml tune_pair_cap --corner tt --samples 0} {sim signoff/primitives_crossings.toml capbank_ac --corner slow --samples 0}} 28 {capbank_3b_m35_fast_mos_slow_rc.txt capbank_4b_m35_fast_mos_slow_rc.txt capbank_4b_m45_fast_mos_slow_rc.txt pair_fast_mos_slow_rc.txt} 1}

test tune_data-1.8 {tables of capbank_4b are left as they were} -setup {
    prepare {capbank_ac {run banks} tune_pair_cap {run pair}}
    file mkdir $tune_folder
    write_text [file join $tune_folder capbank_tt.txt] "cdiff_ff_capbank_4b_c0 = 1.11059338e+02\n"
} -body {
    set run [run_tune tt]
    list [dict get $run code] [tune_files] [tune_text capbank_tt.txt]
} -result [list 0 {capbank_3b_m35_tt.txt capbank_4b_m35_tt.txt capbank_4b_m45_tt.txt capbank_tt.txt pair_tt.txt} "cdiff_ff_capbank_4b_c0 = 1.11059338e+02\n"]

test tune_data-1.9 {varactor figures of both benches go into one file} -setup {
    prepare {varpair_cv {run varactor_ac} varpair_lscv {run varactor_ls}}
} -body {
    set run [run_tune -kind varactor tt]
    list [dict get $run code] [dict get $run errors] [tune_text varactor_tt.txt]
} -result [list 0 {} {# generated by sizing/tune_data.tcl
# from: signoff sim signoff/primitives_crossings.toml varpair_cv --corner tt --samples 0
# from: signoff sim signoff/primitives_crossings.toml varpair_lscv --corner tt --samples 0
# at commit 0a1b2c3
cvs_a0000_vgw_m0050 = 2.21e+01
cvs_a0000_vgw_p0000 = 2.30e+01
q_varpair_s1_n8_w0200 = 5.41e+01
q_varpair_s1_n8_w1000 = 6.24e+01
cvs_a0300_vgw_m0050 = 2.22e+01
cvs_a0300_vgw_p0000 = 2.29e+01
}]

test tune_data-1.10 {a figure that both varactor benches print fails} -setup {
    prepare {varpair_cv {run varactor_ac} varpair_lscv {run varactor_ls_doubled}}
} -body {
    set run [run_tune -kind varactor tt]
    list [dict get $run code] [string match {*cvs_a0000_vgw_p0000 is printed by*} [dict get $run errors]] [tune_files]
} -result {1 1 {}}

test tune_data-1.11 {eight codes of capbank_3b_m35 make its table} -setup {
    prepare {capbank_ac {run banks post banks_post}}
} -body {
    set run [run_tune -kind capbank_3b_m35 tt]
    list [dict get $run code] [dict get $run errors] \
        [string match {sizing/tune/capbank_3b_m35_tt.txt: 16 figures in * s} [dict get $run output]] \
        [tune_files] [expr {[tune_text capbank_3b_m35_tt.txt] eq $bank_text(capbank_3b_m35)}] \
        [expr {[table_names capbank_3b_m35_tt.txt] eq [code_names capbank_3b_m35 8]}] \
        [lindex [split [string trim [tune_text capbank_3b_m35_tt.txt]] \n] end-1]
} -result {0 {} 1 capbank_3b_m35_tt.txt 1 1 {cdiff_ff_capbank_3b_m35_c7 = 8.42959246e+01}}

test tune_data-1.12 {one run of the bench writes the tables of all three banks} -setup {
    prepare {capbank_ac {run banks post banks_post}}
} -body {
    set run [run_tune -kind capbank_4b_m35 -kind capbank_4b_m45 -kind capbank_3b_m35 tt]
    set output [split [dict get $run output] \n]
    list [dict get $run code] [calls] [tune_files] \
        [lmap line $output {lrange $line 0 1}] \
        [lmap cell $bank_cells {expr {[tune_text ${cell}_tt.txt] eq $bank_text($cell)}}]
} -result {0 {{sim signoff/primitives_crossings.toml capbank_ac --corner tt --samples 0}} {capbank_3b_m35_tt.txt capbank_4b_m35_tt.txt capbank_4b_m45_tt.txt} {{sizing/tune/capbank_4b_m35_tt.txt: 32} {sizing/tune/capbank_4b_m45_tt.txt: 32} {sizing/tune/capbank_3b_m35_tt.txt: 16}} {1 1 1}}

test tune_data-1.13 {a kind and a corner named twice run once} -setup {
    prepare {capbank_ac {run banks}}
} -body {
    set run [run_tune -kind capbank_3b_m35 tt -kind capbank_3b_m35 tt]
    list [dict get $run code] [llength [calls]] [llength [split [dict get $run output] \n]] [tune_files]
} -result {0 1 1 capbank_3b_m35_tt.txt}

test tune_data-1.14 {the pair table holds the three stems of every cell and current and nothing else} -setup {
    prepare {tune_pair_cap {run pair}}
} -body {
    run_tune -kind pair tt
    list [llength [table_names pair_tt.txt]] [expr {[lsort [table_names pair_tt.txt]] eq [pair_names]}] \
        [lindex [split [string trim [tune_text pair_tt.txt]] \n] end]
} -result {120 1 {gdiff_ms_xpair_2x24_w2_i4000 = -7.0971263e+00}}

test tune_data-1.15 {mirror table keeps the three tail mirrors and leaves out 1x8} -setup {
    prepare {ratio {run mirror}}
} -body {
    set run [run_tune -kind mirror tt]
    list [dict get $run code] [dict get $run errors] \
        [string match {sizing/tune/mirror_tt.txt: 63 figures in * s} [dict get $run output]] \
        [calls] [tune_files] [expr {[tune_text mirror_tt.txt] eq $mirror_text}] \
        [lrange [table_names mirror_tt.txt] 0 4] [string match *1x8* [tune_text mirror_tt.txt]]
} -result {0 {} 1 {{sim signoff/primitives_crossings.toml ratio --corner tt --samples 0}} mirror_tt.txt 1 {vref_mirror_2x48 ratio_err_pct_mirror_2x48 iout_ma_v0100_mirror_2x48 iout_ma_v0150_mirror_2x48 iout_ma_v0200_mirror_2x48} 0}

test tune_data-1.16 {mirror table at a crossing corner} -setup {
    prepare {ratio {run mirror}}
} -body {
    set run [run_tune -kind mirror fast_hot_low]
    list [dict get $run code] [tune_files] \
        [lindex [split [tune_text mirror_fast_hot_low.txt] \n] 1] \
        [lsearch -inline [split [tune_text mirror_fast_hot_low.txt] \n] iout_ma_v0400_mirror_2x70*]
} -result {0 mirror_fast_hot_low.txt {# from: signoff sim signoff/primitives_crossings.toml ratio --corner fast_hot_low --samples 0} {iout_ma_v0400_mirror_2x70 = 3.46071}}

# Figures wrong
test tune_data-2.1 {code 15 of a 16-code bank missing fails} -setup {
    prepare {capbank_ac {run banks_m35_no_c15}}
} -body {
    failure [run_tune -kind capbank_4b_m35 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: q_capbank_4b_m35_c15 missing" {}]

test tune_data-2.2 {code 16 of a 16-code bank fails} -setup {
    prepare {capbank_ac {run banks_m45_c16}}
} -body {
    failure [run_tune -kind capbank_4b_m45 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: unexpected figure cdiff_ff_capbank_4b_m45_c16" {}]

test tune_data-2.3 {figure printed twice fails} -setup {
    prepare {capbank_ac {run banks_twice}}
} -body {
    failure [run_tune -kind capbank_4b_m45 tt]
} -result {1 {} {tune_data: build/signoff/spec/capbank_ac/tt/run.log:102: q_capbank_4b_m45_c7 printed twice} {}}

test tune_data-2.4 {nan figure fails} -setup {
    prepare {tune_pair_cap {run pair_nan}}
} -body {
    failure [run_tune -kind pair tt]
} -result {1 {} {tune_data: build/signoff/spec/tune_pair_cap/tt/run.log:210: gdiff_ms_xpair_2x16_w2_i3500 is not a number: "nan"} {}}

test tune_data-2.5 {garbled figure fails} -setup {
    prepare {tune_pair_cap {run pair_garbled}}
} -body {
    failure [run_tune -kind pair tt]
} -result {1 {} {tune_data: build/signoff/spec/tune_pair_cap/tt/run.log:176: cdiff_ff_xpair_2x8_w2_i3000 is not a number: "3.44o221804e+01"} {}}

test tune_data-2.6 {last cell at the last current missing fails} -setup {
    prepare {tune_pair_cap {run pair_no_last}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: gdiff_ms_xpair_2x24_w2_i4000 missing" {}]

test tune_data-2.7 {log without any figure fails} -setup {
    prepare {tune_pair_cap {run no_figures}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: no figure of kind pair" {}]

test tune_data-2.8 {figure in both run.log and post.log fails} -setup {
    prepare {tune_pair_cap {run pair post pair_post}}
} -body {
    failure [run_tune -kind pair tt]
} -result {1 {} {tune_data: build/signoff/spec/tune_pair_cap/tt/post.log: gdiff_ms_xpair_2x24_w2_i4000 is printed by the deck too} {}}

test tune_data-2.9 {code 7 of the 8-code bank missing fails} -setup {
    prepare {capbank_ac {run banks_3b_no_c7}}
} -body {
    failure [run_tune -kind capbank_3b_m35 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: cdiff_ff_capbank_3b_m35_c7 missing" {}]

test tune_data-2.10 {code 8 of the 8-code bank fails} -setup {
    prepare {capbank_ac {run banks_3b_c8}}
} -body {
    failure [run_tune -kind capbank_3b_m35 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: unexpected figure cdiff_ff_capbank_3b_m35_c8" {}]

test tune_data-2.11 {a bank missing from the log fails the run and writes none of the three} -setup {
    prepare {capbank_ac {run banks_no_3b}}
} -body {
    failure [run_tune -kind capbank_4b_m35 -kind capbank_4b_m45 -kind capbank_3b_m35 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: no figure of kind capbank_3b_m35" {}]

test tune_data-2.12 {a code missing from one bank writes none of the three} -setup {
    prepare {capbank_ac {run banks_m35_no_c15}}
} -body {
    failure [run_tune -kind capbank_3b_m35 -kind capbank_4b_m45 -kind capbank_4b_m35 tt]
} -result [list 1 {} "tune_data: $bank_words at tt: q_capbank_4b_m35_c15 missing" {}]

test tune_data-2.13 {a log of the bench before the redraw fails} -setup {
    prepare {capbank_ac {run old_bank}}
} -body {
    failure [run_tune tt]
} -result [list 1 {} "tune_data: $bank_words at tt: no figure of kind capbank_4b_m35" {}]

test tune_data-2.14 {first cell at the first current missing fails} -setup {
    prepare {tune_pair_cap {run pair_no_first}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: vtail_v_xpair_2x16_i500 missing" {}]

test tune_data-2.15 {a current past the last fails} -setup {
    prepare {tune_pair_cap {run pair_i4500}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: unexpected figure cdiff_ff_xpair_2x16_i4500" {}]

test tune_data-2.16 {a current below the first fails} -setup {
    prepare {tune_pair_cap {run pair_i250}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: unexpected figure vtail_v_xpair_2x16_i250" {}]

test tune_data-2.17 {a cell that is not in the list fails} -setup {
    prepare {tune_pair_cap {run pair_other_cell}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: unexpected figure gdiff_ms_xpair_2x8_i2000" {}]

test tune_data-2.18 {a log of the one-pair deck before the rewrite fails} -setup {
    prepare {tune_pair_cap {run old_pair}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words at tt: no figure of kind pair" {}]

test tune_data-2.19 {tail current of one mirror missing fails} -setup {
    prepare {ratio {run mirror_no_v0500}}
} -body {
    failure [run_tune -kind mirror tt]
} -result [list 1 {} "tune_data: $mirror_words at tt: iout_ma_v0500_mirror_2x70 missing" {}]

test tune_data-2.20 {tail current at a voltage past the nineteen fails} -setup {
    prepare {ratio {run mirror_v1050}}
} -body {
    failure [run_tune -kind mirror tt]
} -result [list 1 {} "tune_data: $mirror_words at tt: unexpected figure iout_ma_v1050_mirror_2x60" {}]

test tune_data-2.21 {nan tail current fails} -setup {
    prepare {ratio {run mirror_nan}}
} -body {
    failure [run_tune -kind mirror tt]
} -result {1 {} {tune_data: build/signoff/spec/ratio/tt/run.log:163: iout_ma_v0400_mirror_2x60 is not a number: "nan"} {}}

test tune_data-2.22 {a log of the ratio bench before the tail currents fails} -setup {
    prepare {ratio {run mirror_old}}
} -body {
    failure [run_tune -kind mirror tt]
} -result [list 1 {} "tune_data: $mirror_words at tt: iout_ma_v0100_mirror_2x48 missing" {}]

test tune_data-2.23 {a log with no figure of the tail mirrors fails} -setup {
    prepare {ratio {run no_figures}}
} -body {
    failure [run_tune -kind mirror tt]
} -result [list 1 {} "tune_data: $mirror_words at tt: no figure of kind mirror" {}]

# Runs wrong
test tune_data-3.1 {failing command fails with its output} -setup {
    prepare {tune_pair_cap {run pair outcome failed}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words failed:\nngspice: timestep too small in tune_pair_cap at tt\nchild process exited abnormally" {}]

test tune_data-3.2 {output naming no run folder fails} -setup {
    prepare {tune_pair_cap {run pair outcome unnamed}}
} -body {
    set run [run_tune -kind pair tt]
    list {*}[lrange [failure $run] 0 1] \
        [string match "tune_data: $pair_words named no run folder:\n*gdiff_ms_xpair_2x24_w2_i4000*-7.097" [dict get $run errors]] \
        [tune_files]
} -result {1 {} 1 {}}

test tune_data-3.3 {missing run.log fails} -setup {
    prepare {tune_pair_cap {}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: $pair_words left no log at build/signoff/spec/tune_pair_cap/tt/run.log" {}]

test tune_data-3.4 {run.log older than the run fails} -setup {
    prepare {tune_pair_cap {run pair outcome stale}}
} -body {
    failure [run_tune -kind pair tt]
} -result [list 1 {} "tune_data: build/signoff/spec/tune_pair_cap/tt/run.log is older than the run of $pair_words" {}]

test tune_data-3.5 {unknown kind fails before any run} -setup {
    prepare {}
} -body {
    set run [run_tune -kind varicap tt]
    list [dict get $run code] [string match {tune_data: unknown kind "varicap"*usage:*} [dict get $run errors]] \
        [calls] [tune_files]
} -result {1 1 {} {}}

test tune_data-3.6 {unknown corner fails before any run} -setup {
    prepare {}
} -body {
    set run [run_tune -kind pair typical]
    list [dict get $run code] [string match {tune_data: unknown corner "typical"*usage:*} [dict get $run errors]] \
        [calls] [tune_files]
} -result {1 1 {} {}}

test tune_data-3.7 {the kind of capbank_4b is gone and the usage names the three banks} -setup {
    prepare {capbank_ac {run old_bank}}
} -body {
    failure [run_tune -kind capbank tt]
} -result [list 1 {} "tune_data: unknown kind \"capbank\"\n$bank_usage" {}]

test tune_data-3.8 {a failing bench run writes no bank table} -setup {
    prepare {capbank_ac {run banks outcome failed}}
} -body {
    failure [run_tune tt]
} -result [list 1 {} "tune_data: $bank_words failed:\nngspice: timestep too small in capbank_ac at tt\nchild process exited abnormally" {}]

test tune_data-3.9 {the kind of the one-pair table is gone and the usage names the pair} -setup {
    prepare {tune_pair_cap {run old_pair}}
} -body {
    failure [run_tune -kind fixed tt]
} -result [list 1 {} "tune_data: unknown kind \"fixed\"\n$bank_usage" {}]

# Files after a failure
test tune_data-4.1 {earlier data file stays as it was when its run fails} -setup {
    prepare {tune_pair_cap {run pair_nan}}
    file mkdir $tune_folder
    write_text [file join $tune_folder pair_tt.txt] $pair_text
} -body {
    set run [run_tune -kind pair tt]
    list [dict get $run code] [tune_files] [expr {[tune_text pair_tt.txt] eq $pair_text}]
} -result {1 pair_tt.txt 1}

test tune_data-4.2 {a failing kind leaves the tables of the banks before it whole} -setup {
    prepare {capbank_ac {run banks} tune_pair_cap {run pair_garbled}}
} -body {
    set run [run_tune tt]
    list [dict get $run code] [llength [split [dict get $run output] \n]] [tune_files] \
        [lmap cell $bank_cells {expr {[tune_text ${cell}_tt.txt] eq $bank_text($cell)}}]
} -result {1 3 {capbank_3b_m35_tt.txt capbank_4b_m35_tt.txt capbank_4b_m45_tt.txt} {1 1 1}}

test tune_data-4.3 {earlier bank tables stay as they were when one bank is missing} -setup {
    prepare {capbank_ac {run banks_no_3b}}
    file mkdir $tune_folder
    foreach cell $bank_cells {
        write_text [file join $tune_folder ${cell}_tt.txt] "earlier $cell\n"
    }
} -body {
    set run [run_tune tt]
    list [dict get $run code] [tune_files] [lmap cell $bank_cells {tune_text ${cell}_tt.txt}]
} -result {1 {capbank_3b_m35_tt.txt capbank_4b_m35_tt.txt capbank_4b_m45_tt.txt} {{earlier capbank_4b_m35
} {earlier capbank_4b_m45
} {earlier capbank_3b_m35
}}}

set ::env(PATH) $saved_path
file delete -force $scratch

cleanupTests
