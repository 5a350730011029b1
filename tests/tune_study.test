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
    foreach name {varactor capbank fixed} {
        if {$name ne $kind} {
            file copy [file join $::cases ${name}_tt.txt] $folder
        } elseif {$replacement ne ""} {
            file copy [file join $::cases $replacement] [file join $folder ${name}_tt.txt]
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
    set folder [broken_folder capbank capbank_tt_garbled.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [dict get $run output] \
        [string match {*capbank_tt.txt:20: cdiff_ff_capbank_4b_c7 is not a number: "1o28"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 {} 1}

test tune-7.2 {bank without code 15 fails} -setup {
    set folder [broken_folder capbank capbank_tt_fifteen.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*capbank_tt.txt: no cdiff_ff_capbank_4b_c15} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.3 {varactor table without one point fails} -setup {
    set folder [broken_folder varactor varactor_tt_short.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*varactor_tt.txt: no cvs_a0600_vgw_m0350} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.4 {nan in the varactor table fails} -setup {
    set folder [broken_folder varactor varactor_tt_nan.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] \
        [string match {*varactor_tt.txt:*: cvs_a0300_vgw_p0250 is not a number: "nan"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.5 {stray line in the varactor table fails} -setup {
    set folder [broken_folder varactor varactor_tt_unparsed.txt]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] \
        [string match {*varactor_tt.txt:*: cannot parse "Note: No compatibility mode selected!"} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.6 {missing pair capacitance file fails} -setup {
    set folder [broken_folder fixed ""]
} -body {
    set run [compare_case osc_match $folder]
    list [dict get $run code] [string match {*no fixed capacitance at *fixed_tt.txt} [dict get $run errors]]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test tune-7.7 {unknown scheme in the plan fails} -body {
    set run [run_study study -plan [file join $cases plan_unknown_scheme.tcl] -data $cases]
    list [dict get $run code] [dict get $run output] [string match {*unknown scheme tapered} [dict get $run errors]]
} -result {1 {} 1}

test tune-7.8 {file without a source comment fails} -setup {
    set path [scratch_file "cdiff_ff_pair = 20\n"]
} -body {
    catch {tune_study::read_fixed $path} message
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

# The switched candidate alone covers the band with overlap at this plan,
# so it is chosen although it misses kvco_min.
test tune-9.4 {scheme that covers the band is chosen and its misses are named} -body {
    set run [run_study study -plan $plan -data $cases]
    set output [dict get $run output]
    list [dict get $run code] [string match "*# chosen scheme: switched\n*" $output] \
        [string match "*# the chosen scheme does not meet every row: kvco_min at tt*" $output] \
        [values $run {chosen_segments chosen_segment2_bit chosen_meets}]
} -result {0 1 1 {2 3 0}}

# Worst figures over corners, in either order
proc corner_figures {kvco_min kvco_max overlap band_low band_high amplitude} {
    return [dict create kvco_min $kvco_min kvco_max $kvco_max overlap $overlap band_low $band_low \
                band_high $band_high covered 1 amp_se_mv $amplitude]
}

test tune-9.5 {worst over corners is the same in either order} -body {
    set first  [corner_figures 210 450 40 9.40 10.60 420]
    set second [corner_figures 230 430 35 9.45 10.55 380]
    set forward  [tune_study::worst [dict create corners [dict create slow $first fast $second]]]
    set backward [tune_study::worst [dict create corners [dict create fast $second slow $first]]]
    list [expr {$forward eq $backward}] [dict values $forward]
} -result {1 {210 450 35 9.45 10.55 1 380}}

test tune-9.6 {a candidate that covers the band ranks above a larger margin} -body {
    set covering [dict create feasible 1 margin 0.02]
    set missing  [dict create feasible 0 margin 0.30]
    set wider    [dict create feasible 1 margin 0.05]
    list [tune_study::better $covering $missing] [tune_study::better $missing $covering] \
        [tune_study::better $wider $covering] [tune_study::better $covering $wider]
} -result {1 0 1 0}

# At 1.1 nH, bands of 9.6 to 10.9 GHz need 1.1233 nH or more and allow
# 1.1854 nH at most, centred at 1.1539 nH. A second corner at 9.4 to
# 10.6 GHz lowers the roof to 1.1211 nH, and the centre to 1.1222 nH.
test tune-9.7 {inductance centres the bands of every corner} -body {
    set grid [dict create inductance_range_nh {1.00 1.30 0.01}]
    list [tune_study::centred_inductance $grid 1.1 {slow {9.6 10.9}}] \
        [tune_study::centred_inductance $grid 1.1 {slow {9.6 10.9} fast {9.4 10.6}}] \
        [tune_study::centred_inductance $grid 1.1 {fast {9.4 10.6} slow {9.6 10.9}}] \
        [tune_study::centred_inductance $grid 1.1 {slow {12.0 13.0}}]
} -result {1.15 1.12 1.12 1.30}

cleanupTests
