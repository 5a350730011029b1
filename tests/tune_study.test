# ------------------------------------------------------------------
# tune_study.test   Tests of the VCO tuning study
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing tune_study.tcl]
set cases  [file join $here cases tune_study]
set plan   [file join $cases plan.tcl]
source $script

# Run the script as a program
proc run_study {args} {
    lassign [chan pipe] reader writer
    set command [list [info nameofexecutable] $::script {*}$args 2>@ $writer]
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

proc evaluate_case {name} {
    return [run_study evaluate [file join $::cases $name.table]]
}

proc compare_case {name {folder ""}} {
    if {$folder eq ""} {
        set folder $::cases
    }
    return [run_study compare [file join $::cases $name.runlog] tt -plan $::plan -data $folder]
}

# One figure of a run's output
proc value {run name} {
    foreach line [split [dict get $run output] \n] {
        if {[regexp "^$name = (\\S+)\$" $line -> number]} {
            return $number
        }
    }
    return "no $name"
}

proc values {run names} {
    return [lmap name $names {value $run $name}]
}

# Input folder of corner tt with one file swapped for a broken one
# An empty name leaves that file out.
proc broken_folder {kind replacement} {
    set folder [file join [temporaryDirectory] tune_study_inputs]
    file delete -force $folder
    file mkdir $folder
    foreach name {varactor_tt capbank_case_tt pair_tt mirror_tt coils} {
        if {$name ne $kind} {
            file copy [file join $::cases $name.txt] $folder
        } elseif {$replacement ne ""} {
            file copy [file join $::cases $replacement] [file join $folder $name.txt]
        }
    }
    return $folder
}

proc scratch_file {text} {
    set channel [file tempfile path .txt]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ------------------------------------------------------------------
# Frequency table figures
# ------------------------------------------------------------------

# Hand results
# Code c starts at 10.60 - 0.08 c GHz at 0.2 V and rises by 300, 350, 400
# and 350 MHz/V over the four chords, 0.28 GHz in all. Adjacent bands
# share 0.28 - 0.08 = 0.20 GHz of 0.28 GHz, 71.43 %. The least frequency
# is code 15 at 0.2 V, 10.60 - 1.20 = 9.40 GHz, the greatest code 0 at
# 1.0 V, 10.88 GHz.
set clean16 [join {
    "kvco_min_mhz_v = 300.00"
    "kvco_max_mhz_v = 400.00"
    "overlap_pct = 71.43"
    "band_low_ghz = 9.4000"
    "band_high_ghz = 10.8800"
    "covered = 1"
    "pass = 1"} \n]

test tune-1.1 {sixteen codes give the hand figures} -body {
    set run [evaluate_case clean16]
    list [dict get $run code] [expr {[dict get $run output] eq $clean16}] [dict get $run errors]
} -result {0 1 {}}

# Code 7 runs 199.9 and 450.1 MHz/V over its first two chords, so its
# fine range stays 0.28 GHz.
test tune-1.2 {a chord at 199.9 MHz/V fails} -body {
    values [evaluate_case kvco_low_past] {kvco_min_mhz_v kvco_max_mhz_v overlap_pct pass}
} -result {199.90 450.10 71.43 0}

test tune-1.3 {a chord at 200.1 MHz/V passes} -body {
    values [evaluate_case kvco_low_inside] {kvco_min_mhz_v kvco_max_mhz_v overlap_pct pass}
} -result {200.10 449.90 71.43 1}

# Code 8 runs 250, 250, 600.1 and 299.9 MHz/V.
test tune-1.4 {a chord at 600.1 MHz/V fails} -body {
    values [evaluate_case kvco_high_past] {kvco_min_mhz_v kvco_max_mhz_v overlap_pct pass}
} -result {250.00 600.10 71.43 0}

test tune-1.5 {a chord at 599.9 MHz/V passes} -body {
    values [evaluate_case kvco_high_inside] {kvco_min_mhz_v kvco_max_mhz_v overlap_pct pass}
} -result {250.00 599.90 71.43 1}

# Least and greatest Kvco in either order
# 210 MHz/V at one end code and 230 MHz/V at the other, then 560 and 540.
test tune-2.1 {least Kvco at code 0} -body {
    values [evaluate_case kvco_min_first] {kvco_min_mhz_v kvco_max_mhz_v pass}
} -result {210.00 440.00 1}

test tune-2.2 {least Kvco at code 15} -body {
    values [evaluate_case kvco_min_last] {kvco_min_mhz_v kvco_max_mhz_v pass}
} -result {210.00 440.00 1}

test tune-2.3 {greatest Kvco at code 0} -body {
    values [evaluate_case kvco_max_first] {kvco_min_mhz_v kvco_max_mhz_v pass}
} -result {250.00 560.00 1}

test tune-2.4 {greatest Kvco at code 15} -body {
    values [evaluate_case kvco_max_last] {kvco_min_mhz_v kvco_max_mhz_v pass}
} -result {250.00 560.00 1}

# Overlap
# Codes 7 and 8 sit 0.19628 GHz apart, so they share 0.08372 GHz of
# 0.28 GHz, 29.90 %, and 0.19572 GHz gives 30.10 %. The extra step moves
# codes 8 to 15 down, to a least frequency of 9.2837 and 9.2843 GHz.
test tune-3.1 {overlap of 29.9 % fails} -body {
    values [evaluate_case overlap_past] {overlap_pct band_low_ghz covered pass}
} -result {29.90 9.2837 1 0}

test tune-3.2 {overlap of 30.1 % passes} -body {
    values [evaluate_case overlap_inside] {overlap_pct band_low_ghz covered pass}
} -result {30.10 9.2843 1 1}

# Steps of 0.10 and 0.09 GHz leave 0.18 and 0.19 GHz of 0.28 GHz.
test tune-3.3 {least overlap at the first pair} -body {
    values [evaluate_case overlap_first] {overlap_pct band_low_ghz pass}
} -result {64.29 9.3700 1}

test tune-3.4 {least overlap at the last pair} -body {
    values [evaluate_case overlap_last] {overlap_pct band_low_ghz pass}
} -result {64.29 9.3700 1}

# Code 10 sits 0.02 GHz above code 9, so the two bands share 0.26 GHz but
# their centres are out of order.
test tune-3.5 {bands out of code order count as no overlap} -body {
    values [evaluate_case out_of_order] {overlap_pct band_low_ghz band_high_ghz covered pass}
} -result {0.00 9.4500 10.8300 1 0}

# Code 8 sits 0.30 GHz below code 7, which leaves 10.02 to 10.04 GHz
# outside every band.
test tune-3.6 {a gap between bands is not covered} -body {
    values [evaluate_case gap] {overlap_pct band_low_ghz band_high_ghz covered pass}
} -result {0.00 9.1800 10.8800 0 0}

# Coverage
test tune-4.1 {least frequency at 9.501 GHz fails} -body {
    values [evaluate_case band_low_past] {band_low_ghz band_high_ghz covered pass}
} -result {9.5010 10.9810 0 0}

test tune-4.2 {greatest frequency at 10.499 GHz fails} -body {
    values [evaluate_case band_high_past] {band_low_ghz band_high_ghz covered pass}
} -result {9.0190 10.4990 0 0}

# Missing and garbled tables
test tune-5.1 {fifteen codes fail} -body {
    set run [evaluate_case fifteen]
    list [dict get $run code] [dict get $run output] \
        [string match {*fifteen.table: no frequency for code 15} [dict get $run errors]]
} -result {1 {} 1}

test tune-5.2 {a code without one VCTRL point fails} -body {
    set run [evaluate_case missing_point]
    list [dict get $run code] [dict get $run output] \
        [string match {*missing_point.table: no frequency for code 3 at 0650 mV} [dict get $run errors]]
} -result {1 {} 1}

test tune-5.3 {garbled frequency fails} -body {
    set run [evaluate_case garbled]
    list [dict get $run code] [dict get $run output] \
        [string match {*garbled.table:75: f_ghz_c4_v0300 is not a number: "10.2o1500"} [dict get $run errors]]
} -result {1 {} 1}

test tune-5.4 {nan frequency fails} -body {
    set run [evaluate_case nan]
    list [dict get $run code] [dict get $run output] \
        [string match {*nan.table:170: f_ghz_c9_v0800 is not a number: "nan"} [dict get $run errors]]
} -result {1 {} 1}

test tune-5.5 {missing table fails} -body {
    set run [evaluate_case absent]
    list [dict get $run code] [dict get $run output] [string match {*no frequency table at *absent.table} [dict get $run errors]]
} -result {1 {} 1}

test tune-5.6 {empty table fails} -setup {
    set path [scratch_file "\n  \n"]
} -body {
    set run [run_study evaluate $path]
    list [dict get $run code] [dict get $run output] [string match {*is empty} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test tune-5.7 {code 16 fails} -setup {
    set path [scratch_file "f_ghz_c16_v0200 = 9.9\n"]
} -body {
    set run [run_study evaluate $path]
    list [dict get $run code] [string match {*f_ghz_c16_v0200 lies outside codes 0 to 15*} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 1}

test tune-5.8 {unknown command and missing argument fail} -body {
    list [dict get [run_study tabulate] code] [dict get [run_study evaluate] code] \
        [string match usage:* [dict get [run_study] errors]]
} -result {1 1 1}

# ------------------------------------------------------------------
# Oscillator compare
# ------------------------------------------------------------------

# Hand results
# One 8-gate segment at 0.6 V with C = 20 + 5 V_GW fF, so 22 fF at 0.2 V
# VCTRL and 18 fF at 1.0 V whatever the swing. Each side is twice that
# behind 600 fF, 600 * 44 / 644 / 2 = 20.4969 fF and 600 * 36 / 636 / 2 =
# 16.9811 fF. The oscillator's fixed 140 fF stands for the bank at its
# code with the estimates, so the study's bank table is not added. With
# the pair's 20 fF, 180.4969 fF and 176.9811 fF on 1.2 nH give 10.81421
# and 10.92109 GHz, and 133.61 MHz/V over 0.8 V.
set names {study_f_ghz_lo df_pct_lo study_f_ghz_hi df_pct_hi study_kvco_mhz_v dkvco_pct pass}

test tune-6.1 {matching oscillator gives the hand figures} -body {
    set run [compare_case osc_match]
    list [dict get $run code] [values $run $names] [dict get $run errors]
} -result {0 {10.81421 0.000 10.92109 0.000 133.61 0.000 1} {}}

test tune-6.2 {frequency 3.1 % off at 0.2 V fails} -body {
    set run [compare_case osc_f_lo_past]
    list [dict get $run code] [values $run {df_pct_lo df_pct_hi pass}] \
        [string match {*frequency at VCTRL 0.200 V off by 3.100 %*} [dict get $run errors]]
} -result {1 {3.100 0.000 0} 1}

test tune-6.3 {frequency 2.9 % off at 0.2 V passes} -body {
    set run [compare_case osc_f_lo_inside]
    list [dict get $run code] [values $run {df_pct_lo df_pct_hi pass}]
} -result {0 {2.900 0.000 1}}

test tune-6.4 {frequency 3.1 % off at 1.0 V fails} -body {
    set run [compare_case osc_f_hi_past]
    list [dict get $run code] [values $run {df_pct_lo df_pct_hi pass}] \
        [string match {*frequency at VCTRL 1.000 V off by -3.100 %*} [dict get $run errors]]
} -result {1 {0.000 -3.100 0} 1}

test tune-6.5 {frequency 2.9 % off at 1.0 V passes} -body {
    set run [compare_case osc_f_hi_inside]
    list [dict get $run code] [values $run {df_pct_lo df_pct_hi pass}]
} -result {0 {0.000 -2.900 1}}

test tune-6.6 {Kvco 15.1 % high fails} -body {
    set run [compare_case osc_kvco_past]
    list [dict get $run code] [values $run {dkvco_pct pass}] \
        [string match {*Kvco off by 15.100 %*} [dict get $run errors]]
} -result {1 {15.100 0} 1}

test tune-6.7 {Kvco 14.9 % high passes} -body {
    set run [compare_case osc_kvco_inside]
    list [dict get $run code] [values $run {dkvco_pct pass}]
} -result {0 {14.900 1}}

test tune-6.8 {Kvco 15.1 % low fails} -body {
    set run [compare_case osc_kvco_low_past]
    list [dict get $run code] [values $run {dkvco_pct pass}] \
        [string match {*Kvco off by -15.100 %*} [dict get $run errors]]
} -result {1 {-15.100 0} 1}

test tune-6.9 {Kvco 14.9 % low passes} -body {
    set run [compare_case osc_kvco_low_inside]
    list [dict get $run code] [values $run {dkvco_pct pass}]
} -result {0 {-14.900 1}}

test tune-6.10 {Kvco of the wrong sign fails} -body {
    set run [compare_case osc_kvco_sign]
    list [dict get $run code] [value $run pass] [string match {*differ in sign*} [dict get $run errors]]
} -result {1 0 1}

test tune-6.11 {oscillator output without its Kvco fails} -setup {
    set channel [open [file join $cases osc_match.runlog]]
    set text [regsub -line {^osc_kvco_mhz_v = .*$} [read $channel] ""]
    close $channel
    set path [scratch_file $text]
} -body {
    set run [run_study compare $path tt -plan $plan -data $cases]
    list [dict get $run code] [dict get $run output] [string match {*: no osc_kvco_mhz_v} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test tune-6.12 {corner outside the plan fails} -body {
    set run [run_study compare [file join $cases osc_match.runlog] fast -plan $plan -data $cases]
    list [dict get $run code] [string match {*corner fast is not in the plan} [dict get $run errors]]
} -result {1 1}

test tune-6.13 {missing oscillator output fails} -body {
    set run [run_study compare [file join $cases absent.runlog] tt -plan $plan -data $cases]
    list [dict get $run code] [string match {*no oscillator output at *absent.runlog} [dict get $run errors]]
} -result {1 1}

# ------------------------------------------------------------------
# Bench inputs
# ------------------------------------------------------------------

test tune-7.1 {garbled bank capacitance fails} -setup {
    set folder [broken_folder capbank_case_tt capbank_case_tt_garbled.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_case_tt.txt:20: cdiff_ff_capbank_case_c7 is not a number: "1o28"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test tune-7.2 {bank without code 15 fails} -setup {
    set folder [broken_folder capbank_case_tt capbank_case_tt_fifteen.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*capbank_case_tt.txt: no cdiff_ff_capbank_case_c15} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.3 {varactor table without one point fails} -setup {
    set folder [broken_folder varactor_tt varactor_tt_short.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*varactor_tt.txt: no cvs_a0600_vgw_m0350} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.4 {nan in the varactor table fails} -setup {
    set folder [broken_folder varactor_tt varactor_tt_nan.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] \
        [string match {*varactor_tt.txt:*: cvs_a0300_vgw_p0250 is not a number: "nan"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.5 {stray line in the varactor table fails} -setup {
    set folder [broken_folder varactor_tt varactor_tt_unparsed.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] \
        [string match {*varactor_tt.txt:*: cannot parse "Note: No compatibility mode selected!"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.6 {missing pair table fails} -setup {
    set folder [broken_folder pair_tt ""]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*no pair table at *pair_tt.txt} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.7 {unknown scheme in the plan fails} -body {
    set run [run_study study -plan [file join $cases plan_unknown_scheme.tcl] -data $cases]
    list [dict get $run code] [dict get $run output] [string match {*unknown scheme tapered} [dict get $run errors]]
} -result {1 {} 1}

test tune-7.8 {file without a source comment fails} -setup {
    set path [scratch_file "cdiff_ff_xpair_case_i2000 = 20\n"]
} -body {
    catch {tune_study::read_pair $path xpair_case} message
    string match {*no comment naming the command that made it} $message
} -cleanup {
    file delete $path
} -result 1

# ------------------------------------------------------------------
# Varactor table interpolation
# ------------------------------------------------------------------

# C = 10 + 0.01 i^2 + 3 j^2 fF at V_GW point i from -1.6 V and amplitude
# point j. At -0.3 V (i = 26) that is 19.76 fF at 0.3 V and 28.76 fF at
# 0.6 V, and at -0.25 V (i = 27) 20.29 fF at 0.3 V.
set rows [dict get [tune_study::read_varactor [file join $cases varactor_interp.txt]] rows]

proc femto {value} {
    return [format %.4f [expr {$value * 1e15}]]
}

test tune-8.1 {grid point gives the table value} -body {
    femto [tune_study::varactor_c $rows -0.3 0.3]
} -result 19.7600

test tune-8.2 {halfway in V_GW gives the mean} -body {
    femto [tune_study::varactor_c $rows -0.275 0.3]
} -result 20.0250

test tune-8.3 {halfway in amplitude gives the mean} -body {
    femto [tune_study::varactor_c $rows -0.3 0.45]
} -result 24.2600

test tune-8.4 {swing above 0.9 V is held at the 0.9 V row and counted} -body {
    set count {}
    list [femto [tune_study::varactor_c $rows -0.3 1.1 count]] $count
} -result {43.7600 {swing 1}}

test tune-8.5 {V_GW past the table is held at its edge and counted} -body {
    set count {}
    list [femto [tune_study::varactor_c $rows 1.2 0.0 count]] \
        [femto [tune_study::varactor_c $rows -1.8 0.0 count]] $count
} -result {37.0400 10.0000 {vgw 2}}

# ------------------------------------------------------------------
# Study
# ------------------------------------------------------------------

# Segment offsets at 1.08 V, 1.2 V and 1.32 V
test tune-9.1 {offsets on or near the 0.2 V grid are refused} -body {
    set grid [dict create corners {tt slow fast} vdd {tt 1.2 slow 1.08 fast 1.32} \
                  offset_clearance_v 0.03]
    list [tune_study::offsets_clear $grid {0.30 0.40}] \
        [tune_study::offsets_clear $grid {0.30 0.425}] \
        [tune_study::offsets_clear $grid {0.20 0.30 0.40}] \
        [tune_study::offsets_clear $grid {0.30 0.60}]
} -result {1 1 0 0}

test tune-9.2 {offset grid keeps whole gate counts and clear offsets} -body {
    set grid [dict create corners {tt} vdd {tt 1.2} offset_clearance_v 0.03 inductance_nh 1.1 \
                  schemes {offset {gates {12} segments {2 3 5} steps {0.125 0.1667} centres {0.4}}}]
    lmap candidate [tune_study::candidates $grid offset] {dict get $candidate segments}
} -result {{{6 0.3375 always} {6 0.4625 always}} {{4 0.275 always} {4 0.4 always} {4 0.525 always}}}

# The frequency table the study prints gives its own figures when read
# back by evaluate. The table is printed to 1 kHz, so Kvco read back can
# differ by 0.01 MHz/V in its last digit.
test tune-9.3 {study table read back by evaluate gives the same figures} -setup {
    set run [run_study study -plan $plan -data $cases]
    set table {}
    foreach line [split [dict get $run output] \n] {
        if {[regsub {^f_ghz_tt_} $line f_ghz_ line]} {
            lappend table $line
        }
    }
    set path [scratch_file [join $table \n]]
} -body {
    set back [run_study evaluate $path]
    set differences [lmap name {kvco_min_mhz_v kvco_max_mhz_v overlap_pct band_low_ghz band_high_ghz covered} {
        expr {abs([value $back $name] - [value $run chosen_$name])}
    }]
    list [dict get $run code] [llength $table] [expr {[tcl::mathfunc::max {*}$differences] <= 0.01}]
} -cleanup {
    file delete $path
} -result {0 272 1}

# At this plan the switched candidate has the greatest least score, set
# by its Kvco, and the study names it and its misses.
test tune-9.4 {candidate with the greatest least score is chosen and its misses are named} -body {
    set run [run_study study -plan $plan -data $cases]
    set output [dict get $run output]
    list [dict get $run code] \
        [string match "# generated by *\nchosen = switched_g16_r500_capbank_case_xpair_case_mirror_case_coil_t2_w10p2\n*" $output] \
        [string match "*# the chosen design misses: kvco_min at tt; overlap at tt\n*" $output] \
        [values $run {chosen_segments chosen_segment2_bit chosen_meets}]
} -result {0 1 1 {2 3 0}}

# Worst figures over corners, in either order
proc corner_figures {kvco_min kvco_max overlap band_low band_high amplitude margin} {
    return [dict create kvco_min $kvco_min kvco_max $kvco_max overlap $overlap band_low $band_low \
                band_high $band_high covered 1 amp_se_mv $amplitude margin $margin]
}

test tune-9.5 {worst over corners is the same in either order} -body {
    set first  [corner_figures 210 450 40 9.40 10.60 420 1.62]
    set second [corner_figures 230 430 35 9.45 10.55 380 1.71]
    set forward  [tune_study::worst [dict create corners [dict create slow $first fast $second]]]
    set backward [tune_study::worst [dict create corners [dict create fast $second slow $first]]]
    list [expr {$forward eq $backward}] [dict values $forward]
} -result {1 {210 450 35 9.45 10.55 1 380 1.62}}

# At 1.1 nH, bands of 9.6 to 10.9 GHz need 9.6^2 / 9.45^2 x 1.1 =
# 1.1352 nH or more and allow 10.9^2 / 10.55^2 x 1.1 = 1.1742 nH at most,
# centred at 1.1546 nH. A second corner at 9.4 to 10.6 GHz lowers the
# roof to 1.1104 nH, under the floor, and the centre to 1.1227 nH.
test tune-9.7 {inductance centres the bands of every corner} -body {
    set targets [dict create band_low 9.45 band_high 10.55]
    set range {1.00 1.30 0.001}
    list [tune_study::centred_inductance $targets $range 1.1 {slow {9.6 10.9}}] \
        [tune_study::centred_inductance $targets $range 1.1 {slow {9.6 10.9} fast {9.4 10.6}}] \
        [tune_study::centred_inductance $targets $range 1.1 {fast {9.4 10.6} slow {9.6 10.9}}] \
        [tune_study::centred_inductance $targets $range 1.1 {slow {12.0 13.0}}]
} -result {1.155 1.123 1.123 1.300}

# ------------------------------------------------------------------
# Targets of the joint search
# ------------------------------------------------------------------

set case_plan [tune_study::read_plan $plan]

# Figures of one corner that meet every target, with one changed
proc corner_case {args} {
    set figures [dict create kvco_min 300 kvco_max 450 overlap 60 band_low 9.40 band_high 10.60 \
                     covered 1 margin 2.0 amp_se_mv 400 amp_max_mv 600]
    return [dict merge $figures $args]
}

# Targets missed at one corner, from the sign of each term
proc missed {corner args} {
    set terms [tune_study::score_terms $::case_plan $corner [corner_case {*}$args]]
    set names {}
    dict for {name value} $terms {
        if {$value < 0} {
            lappend names $name
        }
    }
    return $names
}

test tune-10.1 {band ends just past 9.45 GHz and 10.55 GHz miss, just inside meet} -body {
    list [missed tt band_low 9.451] [missed tt band_low 9.449] \
        [missed tt band_high 10.549] [missed tt band_high 10.551]
} -result {band_low {} band_high {}}

test tune-10.2 {margin of 1.49 misses and 1.51 meets} -body {
    list [missed slow margin 1.49] [missed slow margin 1.51]
} -result {margin {}}

test tune-10.3 {swing of 349 mV misses at slow, meets elsewhere over 300 mV} -body {
    list [missed slow amp_se_mv 349] [missed slow amp_se_mv 351] [missed tt amp_se_mv 349] \
        [missed tt amp_se_mv 299]
} -result {amplitude {} {} amplitude}

# The case plan puts the pair at 1.65 V at a fast swing of 900 mV.
test tune-10.4 {fast swing just past the device limit misses, only at fast} -body {
    list [missed fast amp_max_mv 901] [missed fast amp_max_mv 899] [missed tt amp_max_mv 901]
} -result {device {} {}}

test tune-10.5 {Kvco and overlap just past the targets miss} -body {
    list [missed tt kvco_min 219.9] [missed tt kvco_min 220.1] [missed tt kvco_max 560.1] \
        [missed tt kvco_max 559.9] [missed tt overlap 39.9] [missed tt overlap 40.1]
} -result {kvco_min {} kvco_max {} overlap {}}

# Whole numbers, as a plan or a table may give them, are divided as
# reals: a Kvco of 600 MHz/V against 560 misses by log(560/600).
test tune-10.12 {score terms of whole numbers are the same as of reals} -body {
    set whole [tune_study::score_terms $case_plan tt [corner_case kvco_max 600 kvco_min 210]]
    set real  [tune_study::score_terms $case_plan tt [corner_case kvco_max 600.0 kvco_min 210.0]]
    list [format %.4f [dict get $whole kvco_max]] [format %.4f [dict get $whole kvco_min]] \
        [expr {$whole eq $real}]
} -result {-0.0690 -0.0465 1}

test tune-10.6 {a gap between bands misses coverage, a short end only its end} -body {
    list [missed tt covered 0] [missed tt covered 0 band_low 9.46]
} -result {coverage band_low}

test tune-10.11 {covering bands rank first, then the nearer band or the greater score} -body {
    set covering [dict create band 0.001 score -0.30]
    set wide     [dict create band 0.020 score -0.10]
    set short    [dict create band -0.002 score 0.20]
    set shorter  [dict create band -0.010 score 0.40]
    list [tune_study::better $covering $short] [tune_study::better $short $covering] \
        [tune_study::better $short $shorter] [tune_study::better $shorter $short] \
        [tune_study::better $wide $covering] [tune_study::better $covering $wide]
} -result {1 0 1 0 1 0}

# Window of a tail of 4.0 mA at code 0 at slow: the least swing there
# asks for the tail scaled by 350 / swing, and the greatest swing at fast
# allows it scaled by 900 / swing (the case plan's device limit).
proc window_case {slow_swing fast_swing} {
    set slow [corner_case amp_se_mv $slow_swing tail_least_ma 4.0 tail_greatest_ma 4.6]
    set fast [corner_case amp_max_mv $fast_swing tail_least_ma 4.4 tail_greatest_ma 5.0]
    set window [tune_study::window $::case_plan [dict create corners [dict create slow $slow fast $fast]]]
    return [lmap key {low high open} {format %.4f [dict get $window $key]}]
}

# 4.0 x 350 / 400 = 3.5 mA and 4.0 x 900 / 600 = 6.0 mA. At a slow swing
# of 350 mV the scale needed is 1, and a fast swing of 899 mV and 901 mV
# allows 1.0011 and 0.9989 of it.
test tune-10.7 {tail window open, just open and just empty} -body {
    list [window_case 400 600] [window_case 350 899] [window_case 350 901]
} -result {{3.5000 6.0000 1.0000} {4.0000 4.0044 1.0000} {4.0000 3.9956 0.0000}}

# A tail that swings only 300 mV at slow misses the target, but scaled by
# 7/6 it meets it while the fast swing stays under the limit, so the
# window is open. The reverse case, a tail too strong at fast and weak at
# slow, has none.
test tune-10.8 {window open for a mis-scaled tail, empty when the bounds cross} -body {
    list [window_case 300 600] [window_case 300 800]
} -result {{4.6667 6.0000 1.0000} {4.6667 4.5000 0.0000}}

# Setup of one corner for the margin cases: every code alike but for the
# pair's conductance
set varactor_rows [dict get [tune_study::read_varactor [file join $cases varactor_tt.txt]] rows]
proc margin_setup {conductances} {
    return [dict create inductance 1.2e-9 coil_l 1.2e-9 diameter 100 \
        bank_c [lrepeat 16 100e-15] bank_q [lrepeat 16 50.0] bank_lead 0.0 \
        coil_ac 1.2e-9 rows $::varactor_rows q_low 50.0 q_high 50.0 coil_q 13.0 \
        tails [lrepeat 16 2.5e-3] swing_max 0.9 vdd 1.2 fixed 30e-15 \
        pair_c [lrepeat 16 20e-15] pair_g $conductances \
        segments [list [list 8 0.6 always 600e-15]]]
}

test tune-10.9 {least margin found at the first code and at the last} -body {
    set first [tune_study::frequency_table [margin_setup [list -3e-3 {*}[lrepeat 15 -6e-3]]]]
    set last  [tune_study::frequency_table [margin_setup [list {*}[lrepeat 15 -6e-3] -3e-3]]]
    list [dict get $first margin_code] [dict get $last margin_code] \
        [expr {abs([dict get $first margin] - [dict get $last margin]) < 1e-9}]
} -result {0 15 1}

# At code 0 and 0.2 V the segment's 8 gates hold 22 fF, 44 fF a side
# behind 600 fF, so the tank sees 0.5 x 600 x 44 / 644 = 20.497 fF, with
# its C/Q scaled by 600 / 644. The tank's G is w 100 fF / 50 + w
# 20.497 fF x 0.9317 / 50 + 1 / (13 w 1.2 nH), at the oscillation
# frequency for the swing and at 10 GHz for the margin.
proc hand_conductance {frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set varactor [expr {0.5 * 600e-15 * 44e-15 / 644e-15}]
    return [expr {$omega * 100e-15 / 50 + $omega * $varactor * 600.0 / 644.0 / 50
                  + 1 / (13 * $omega * 1.2e-9)}]
}

test tune-10.10 {tank G and margin by hand} -body {
    set setup [margin_setup [lrepeat 16 -6e-3]]
    lassign [tune_study::operating_point $setup 0 0.2] frequency amplitude conductance reference
    set hand [hand_conductance $frequency]
    set total [expr {150e-15 + 0.5 * 600e-15 * 44e-15 / 644e-15}]
    set margin [dict get [tune_study::frequency_table [margin_setup [lrepeat 16 -6e-3]]] margin]
    list [expr {abs($frequency * 2 * acos(-1) * sqrt(1.2e-9 * $total) - 1) < 1e-9}] \
        [expr {abs($conductance / $hand - 1) < 1e-9}] \
        [expr {abs($reference / [hand_conductance 10e9] - 1) < 1e-9}] \
        [expr {abs($amplitude - 2.5e-3 / (acos(-1) * $hand)) < 1e-12}] \
        [expr {abs($margin - 6e-3 / [hand_conductance 10e9]) < 1e-3}]
} -result {1 1 1 1 1}

# ------------------------------------------------------------------
# Part tables
# ------------------------------------------------------------------

test tune-11.1 {interpolation inside, within the slack and past it} -body {
    set points {{2.0 10.0} {3.0 20.0} {4.0 40.0}}
    list [tune_study::interpolate $points 2.5 1 x] [tune_study::interpolate $points 3.5 1 x] \
        [tune_study::interpolate $points 4.2 1 x] [tune_study::interpolate $points 1.8 1 x] \
        [catch {tune_study::interpolate $points 4.21 1 x}] [catch {tune_study::interpolate $points 1.79 1 x}]
} -result {15.0 30.0 44.0 8.0 1 1}

# The case pair at 2.45 mA: G -4.9 mS, tail at 0.245 V
test tune-11.2 {pair, mirror and coil at a point} -body {
    set folder $cases
    set pair   [tune_study::read_pair [file join $cases pair_tt.txt] xpair_case]
    set mirror [tune_study::read_mirror [file join $cases mirror_tt.txt] mirror_case]
    set coils  [tune_study::read_coils [file join $cases coils.txt] tt]
    list [lmap value [tune_study::pair_at $pair xpair_case 2.45] {format %.4g $value}] \
        [format %.4f [tune_study::mirror_at $mirror mirror_case 0.25]] \
        [lmap value [tune_study::coil_at $coils t2_w10p2 1.1e-9 tt] {format %.4g $value}] \
        [lmap value [tune_study::coil_at $coils t2_w10p2 2.0e-9 tt] {format %.4g $value}]
} -result {{2e-14 -0.0049 0.245} 2.4500 {1.1e-09 110 1.5e-14 13 1.122e-09} {1.4e-09 140 1.5e-14 16 1.428e-09}}

set tables [file join [temporaryDirectory] tune_study_tables]
file mkdir $tables

proc table_case {name text} {
    set path [file join $::tables $name]
    set channel [open $path w]
    puts -nonewline $channel "# made for tests/tune_study.test\n$text"
    close $channel
    return $path
}

test tune-11.3 {pair table faults fail} -body {
    set positive [table_case pair_positive.txt \
        "cdiff_ff_p_i2000 = 20\ngdiff_ms_p_i2000 = 4\nvtail_v_p_i2000 = 0.2\ncdiff_ff_p_i3000 = 20\ngdiff_ms_p_i3000 = -6\nvtail_v_p_i3000 = 0.3\n"]
    set single [table_case pair_single.txt "cdiff_ff_p_i2000 = 20\ngdiff_ms_p_i2000 = -4\nvtail_v_p_i2000 = 0.2\n"]
    set nogdiff [table_case pair_nogdiff.txt "cdiff_ff_p_i2000 = 20\nvtail_v_p_i2000 = 0.2\n"]
    set garbled [table_case pair_garbled.txt "cdiff_ff_p_i2000 = 2o\n"]
    lmap path [list $positive $single $nogdiff $garbled [file join $tables absent.txt]] {
        catch {tune_study::read_pair $path p} message
        string map [list $tables TABLES] $message
    }
} -result {{TABLES/pair_positive.txt: gdiff_ms_p_i2000 is 4.0, so the pair gives no negative conductance} {TABLES/pair_single.txt: p needs two tail currents or more} {TABLES/pair_nogdiff.txt: no gdiff_ms_p_i2000} {TABLES/pair_garbled.txt:2: cdiff_ff_p_i2000 is not a number: "2o"} {no pair table at TABLES/absent.txt}}

test tune-11.4 {mirror and coil table faults fail} -body {
    set mirror [table_case mirror_one.txt "iout_ma_v0300_m = 2.5\n"]
    set noq [table_case coil_noq.txt \
        "coil_a_turns = 2\ncoil_a_width_um = 10\ncoil_a_diameter_um = 90\ncoil_a_l_nh = 0.8\ncoil_a_cdiff_ff = 8\n"]
    set none [table_case coil_none.txt "other = 1\n"]
    list [catch {tune_study::read_mirror $mirror m} first] $first \
        [catch {tune_study::read_coils $noq {tt slow}} second] [regsub {^.*: } $second ""] \
        [catch {tune_study::read_coils $none tt} third] [regsub {^.*: } $third ""]
} -result [list 1 "[file join $tables mirror_one.txt]: m needs two output voltages or more" \
    1 {no coil_a_q_tt} 1 {no coil}]

# A table of the measured range, 0.5 mA to 4.0 mA in 0.5 mA steps, with
# G -2 mS per mA. Its slack is a tenth of 3.5 mA, so points are refused
# under 0.15 mA and over 4.35 mA. By hand: 0.51 mA gives -1.02 mS, 0.49
# mA -0.98 mS, 0.151 mA -0.302 mS, 4.01 mA -8.02 mS, 4.349 mA -8.698 mS.
test tune-11.7 {pair of the widened table just inside and just outside its range} -body {
    set lines {}
    foreach current {500 1000 1500 2000 2500 3000 3500 4000} {
        lappend lines "cdiff_ff_p_i$current = 20" "gdiff_ms_p_i$current = [expr {-2.0 * $current / 1000}]" \
            "vtail_v_p_i$current = [expr {0.7 - 0.1 * $current / 1000}]"
    }
    set pair [tune_study::read_pair [table_case pair_wide.txt "[join $lines \n]\n"] p]
    set figures [lmap current {0.51 0.49 0.151 4.01 4.349} {
        format %.4g [expr {1e3 * [lindex [tune_study::pair_at $pair p $current] 1]}]
    }]
    lappend figures [catch {tune_study::pair_at $pair p 0.149} low] [catch {tune_study::pair_at $pair p 4.351} high]
    list $figures $low $high
} -result {{-1.02 -0.98 -0.302 -8.02 -8.698 1 1} {p tail current (mA) at 0.149 lies outside the table's 0.5 to 4} {p tail current (mA) at 4.351 lies outside the table's 0.5 to 4}}

# The case tables serve tt and, copied, slow, but for one file of slow.
test tune-11.8 {a table folder with one corner's pair or mirror table missing fails} -body {
    set results {}
    foreach missing {pair_slow mirror_slow} {
        set folder [broken_folder none ""]
        foreach name {varactor capbank_case pair mirror} {
            if {"${name}_slow" ne $missing} {
                file copy [file join $folder ${name}_tt.txt] [file join $folder ${name}_slow.txt]
            }
        }
        set tt_only [tune_study::load_data [tune_study::read_plan $plan] $folder tt]
        catch {tune_study::load_data [tune_study::read_plan $plan] $folder {tt slow}} message
        lappend results [dict keys $tt_only] [string map [list $folder FOLDER] $message]
        file delete -force $folder
    }
    set results
} -result {tt {no pair table at FOLDER/pair_slow.txt} tt {no mirror table at FOLDER/mirror_slow.txt}}

# Every candidate of the case plan then lies past the pair table, so the
# study has nothing left to choose from.
test tune-11.5 {tail current outside the pair table leaves no candidate and fails} -setup {
    set folder [broken_folder mirror_tt ""]
    set path [file join $folder mirror_tt.txt]
    set channel [open $path w]
    puts $channel "# made for tests/tune_study.test\niout_ma_v0200_mirror_case = 3.4\niout_ma_v0400_mirror_case = 3.6"
    close $channel
} -body {
    set run [run_study study -plan $plan -data $folder]
    list [dict get $run code] [dict get $run output] \
        [string match {*the plan's grid has no candidate inside the part tables} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

# A second mirror of ratio 40 puts the pair at 4 mA, past the
# pair table's 2 to 3 mA, so its three candidates (one a scheme) are
# counted and left out.
test tune-11.6 {candidates past the part tables are counted and the rest searched} -setup {
    set folder [broken_folder mirror_tt ""]
    set channel [open [file join $folder mirror_tt.txt] w]
    puts $channel "# made for tests/tune_study.test"
    puts $channel "iout_ma_v0200_mirror_case = 2.4\niout_ma_v0400_mirror_case = 2.6"
    puts $channel "iout_ma_v0200_mirror_far = 3.9\niout_ma_v0400_mirror_far = 4.1"
    close $channel
    set channel [open $plan]
    set text [string map {"{mirror_case 25}" "{mirror_case 25 mirror_far 40}"} [read $channel]]
    close $channel
    set wider [table_case plan_far.tcl $text]
} -body {
    set run [run_study study -plan $wider -data $folder]
    list [dict get $run code] [value $run skipped] [value $run chosen_mirror] \
        [string match "*# skipped 3: xpair_case mirror_far: xpair_case tail current (mA) at 4 lies outside the table's 2 to 3*" \
            [dict get $run output]]
} -cleanup {
    file delete -force $folder
} -result {0 3 mirror_case 1}

# ------------------------------------------------------------------
# Start-up bench compare
# ------------------------------------------------------------------

# The case files hold the tank's G worked by hand at code 0 and 0.2 V at
# zero swing on 10 GHz (startup_match.txt gives the sum), so the match
# case shows the study and the hand figure agree.
proc startup_case {name} {
    return [run_study startup [file join $::cases startup_$name.txt] tt -plan $::plan -data $::cases]
}

test tune-13.1 {matching bench gives the hand figures} -body {
    set run [startup_case match]
    list [dict get $run code] [values $run {study_gtank_ms_c0_v0200 dgtank_pct_c0_v0200
        study_margin_c0_v0200 dmargin_pct_c0_v0200 study_gpair_ms pass}]
} -result {0 {1.0844 0.00 4.6107 0.00 -5.0000 1}}

test tune-13.2 {tank G 10.1 % off fails, 9.9 % passes} -body {
    set past   [startup_case g_past]
    set inside [startup_case g_inside]
    list [dict get $past code] [values $past {dgtank_pct_c0_v0200 pass}] \
        [string match {*tank conductance at code 0, VCTRL 0200 mV off by 10.10 %*} [dict get $past errors]] \
        [dict get $inside code] [values $inside {dgtank_pct_c0_v0200 pass}]
} -result {1 {10.10 0} 1 0 {9.90 1}}

test tune-13.3 {margin 10.1 % off fails, 9.9 % passes} -body {
    set past   [startup_case margin_past]
    set inside [startup_case margin_inside]
    list [dict get $past code] [values $past {dmargin_pct_c0_v0200 pass}] \
        [dict get $inside code] [values $inside {dmargin_pct_c0_v0200 pass}]
} -result {1 {-10.10 0} 0 {-9.90 1}}

test tune-13.4 {bench output without its tail current or margins fails} -setup {
    set notail [table_case startup_notail.txt "gtank_ms_c0_v0200 = 1.08\nmargin_c0_v0200 = 4.6\n"]
    set nomargin [table_case startup_nomargin.txt "itail_ma = 2.5\ngtank_ms_c0_v0200 = 1.08\n"]
} -body {
    set first  [run_study startup $notail tt -plan $plan -data $cases]
    set second [run_study startup $nomargin tt -plan $plan -data $cases]
    list [dict get $first code] [dict get $first output] [string match {*: no itail_ma} [dict get $first errors]] \
        [dict get $second code] [string match {*: no margin_cCODE_vMMMM figure} [dict get $second errors]]
} -result {1 {} 1 1 1}

test tune-13.5 {plan settings from the command line replace keys and are checked} -body {
    set fixed   [run_study study -plan $plan -data $cases -set wiring_ff 50]
    set unknown [run_study study -plan $plan -data $cases -set trim 0]
    set empty   [run_study study -plan $plan -data $cases -set trims_ma {}]
    set short   [run_study study -plan $plan -data $cases -set]
    list [dict get $fixed code] [string match "*# estimates: buffer input 10 fF (its row), wiring 50 fF,*" \
            [dict get $fixed output]] \
        [dict get $unknown code] [string match {*-set names trim, which the plan does not hold} [dict get $unknown errors]] \
        [dict get $empty code] [string match {*plan has an empty trims_ma} [dict get $empty errors]] \
        [dict get $short code] [string match {usage: *} [dict get $short errors]]
} -result {0 1 1 1 1 1 1 1}

# The commit stamp of the study's output, in a scratch repository and in
# a folder outside any work tree, both in the system's temporary folder
test tune-13.6 {commit stamp clean, with changes, and outside a work tree} -setup {
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set repository [file join $base tune_study_repository_[pid]]
    set outside    [file join $base tune_study_outside_[pid]]
    file mkdir $repository $outside
    exec git -C $repository init -q
    exec git -C $repository -c user.name=test -c user.email=test@localhost commit -q --allow-empty -m start
    set head [exec git -C $repository rev-parse --short HEAD]
} -body {
    set clean [textfile::commit $repository .]
    set channel [open [file join $repository added.txt] w]
    puts $channel one
    close $channel
    set changed [textfile::commit $repository .]
    set failed [catch {textfile::commit $outside .} message]
    list [expr {$clean eq [list $head 0]}] [expr {$changed eq [list $head 1]}] $failed \
        [string match {git rev-parse failed: *} $message]
} -cleanup {
    file delete -force $repository $outside
} -result {1 1 1 1}

# ------------------------------------------------------------------
# Allowances
# ------------------------------------------------------------------

# At 10 GHz on 1.0 nH the tank holds 253.30 fF, so 1 fF moves f by
# 10 GHz / 2 / 253.30 = 19.74 MHz and 0.01 nH by 50 MHz.
test tune-12.1 {allowance shifts by hand} -body {
    set figures [dict create band_low 10.0 band_high 10.0]
    set assessment [dict create candidate [dict create inductance_nh 1.0 bank capbank_case] \
                        corners [dict create tt $figures]]
    set shifts [tune_study::allowance_shifts $case_plan {} $assessment]
    list [format %.2f [dict get $shifts top wiring]] [format %.2f [dict get $shifts top leads]] \
        [format %.2f [dict get $shifts top_sum]] [dict get $shifts bottom_corner]
} -result {19.74 50.00 69.74 tt}

# The targets sit 50 MHz outside the specification's band at each edge,
# and scoring a corner against the targets leaves the specification's
# own limits as they were.
test tune-12.4 {edge margins between targets and specification} -body {
    set before $tune_study::limits
    set run [run_study study -plan $plan -data $cases]
    tune_study::table_figures [dict get [tune_study::frequency_table [margin_setup [lrepeat 16 -6e-3]]] table] \
        [dict get $case_plan targets]
    list [values $run {allowance_margin_top_mhz allowance_margin_bottom_mhz}] \
        [expr {$tune_study::limits eq $before}]
} -result {{50.0 50.0} 1}

test tune-12.2 {binding edge corner picked in either order} -body {
    set high [dict create band_low 9.40 band_high 10.70]
    set low  [dict create band_low 9.30 band_high 10.60]
    set candidate [dict create inductance_nh 1.0 bank capbank_case]
    set forward  [tune_study::allowance_shifts $case_plan {} \
        [dict create candidate $candidate corners [dict create a $high b $low]]]
    set backward [tune_study::allowance_shifts $case_plan {} \
        [dict create candidate $candidate corners [dict create b $low a $high]]]
    list [dict get $forward top_corner] [dict get $forward bottom_corner] \
        [dict get $backward top_corner] [dict get $backward bottom_corner]
} -result {b a b a}

test tune-12.3 {candidate name} -body {
    tune_study::candidate_name [dict create scheme single segments {{40 0.30 always}} \
        bank capbank_4b_m45 pair xpair_2x16_w2 mirror mirror_2x60 coil t2_w10p2 trim_ma 0.02]
} -result single_g40_r300_capbank_4b_m45_xpair_2x16_w2_mirror_2x60_coil_t2_w10p2_trim020

file delete -force $tables

cleanupTests
