# ------------------------------------------------------------------
# mirror_pelgrom.test   Tests of the mirror mismatch estimate
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing mirror_pelgrom.tcl]
source $script

# Run the script as a program
proc run_estimate {args} {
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
    return [dict create code $code output $output errors $errors]
}

# Kit file written at run time
# The cases are made here, as a file in the tree carries a banner.
proc kit_file {text} {
    set channel [file tempfile path .lib]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc kit_text {delvto factuo dw dl} {
    return [join [list \
        "* ngspice mismatch parameters" \
        ".param sg13g2_lv_nmos_delvto_mm  = $delvto" \
        ".param sg13g2_lv_nmos_factuo_mm  = $factuo" \
        ".param sg13g2_lv_nmos_dw_mm      = $dw" \
        ".param sg13g2_lv_nmos_dl_mm      = $dl" \
        ".param sg13g2_lv_pmos_delvto_mm  = 0.0022"] \n]
}

proc device {w l} {
    return [dict create w $w l $l]
}

# Hand results
test pelgrom-1.1 {threshold and beta terms add in power} -body {
    # 3 mV um over 2 um2 on each side is 3 mV across the pair, 3 % at
    # gm/Id of 10, and 4 % um over 2 um2 on each side is 4 %.
    set kit [dict create delvto 0.003 factuo 0.04 dw 0.0 dl 0.0]
    format %.6f [mirror_pelgrom::sigma_pct $kit [device 2e-6 1e-6] [device 2e-6 1e-6] 10.0]
} -result 5.000000

test pelgrom-1.2 {length error alone gives dl over L on each side} -body {
    set kit [dict create delvto 0.0 factuo 0.0 dw 0.0 dl 1e-8]
    format %.6f [mirror_pelgrom::sigma_pct $kit [device 4e-6 1e-6] [device 32e-6 1e-6] 8.0]
} -result [format %.6f [expr {sqrt(2.0)}]]

test pelgrom-1.3 {width error is taken on the whole width} -body {
    set kit [dict create delvto 0.0 factuo 0.0 dw 4e-8 dl 0.0]
    format %.6f [mirror_pelgrom::sigma_pct $kit [device 4e-6 1e-6] [device 40e-6 1e-6] 8.0]
} -result [format %.6f [expr {sqrt(1.0 + 0.01)}]]

test pelgrom-1.4 {kit file parameters reach the estimate} -setup {
    set path [kit_file [kit_text 0.003 0.04 0 0]]
} -body {
    set kit [mirror_pelgrom::read_kit $path]
    format %.6f [mirror_pelgrom::sigma_pct $kit [device 2e-6 1e-6] [device 2e-6 1e-6] 10.0]
} -cleanup {
    file delete $path
} -result 5.000000

# The kit as installed
# Hand sum for mirror_1x8: 3.9 mV um over 2 um2 and 16 um2 at gm/Id 6.699,
# 0.5 % um over the same areas, 4 nm over 4 um and 32 um, 2 nm over 0.5 um.
test pelgrom-2.1 {installed kit gives the hand sum for mirror_1x8} -body {
    set vt   [expr {6.699 * 0.0039 * sqrt(1.0 / 2.0 + 1.0 / 16.0)}]
    set beta [expr {0.005**2 * (1.0 / 2.0 + 1.0 / 16.0) + (4e-9 / 4e-6)**2
                    + (4e-9 / 32e-6)**2 + 2.0 * (2e-9 / 0.5e-6)**2}]
    set hand [format "ratio_3sigma_pct_mirror_1x8 = %.2f" [expr {300.0 * sqrt($vt**2 + $beta)}]]
    set run  [run_estimate]
    list [dict get $run code] [lindex [split [dict get $run output] \n] 0] \
        [expr {[lindex [split [dict get $run output] \n] 0] eq $hand}] [dict get $run errors]
} -result {0 {ratio_3sigma_pct_mirror_1x8 = 6.23} 1 {}}

test pelgrom-2.2 {four figure lines and nothing else} -body {
    set lines [split [string trim [dict get [run_estimate] output]] \n]
    list [llength $lines] [lmap line [lrange $lines 1 end] {
        regexp -inline {^ratio_3sigma_pct_mirror_\w+(?= = \d+\.\d\d$)} $line
    }]
} -result {4 {ratio_3sigma_pct_mirror_2x48 ratio_3sigma_pct_mirror_2x60 ratio_3sigma_pct_mirror_2x70}}

# Hand sum for mirror_2x70: the reference of 16 um2 and the output of
# 560 um2 at gm/Id 9.349, 4 nm over 16 um and 560 um, 2 nm over 1 um.
test pelgrom-2.3 {installed kit gives the hand sum for mirror_2x70} -body {
    set vt   [expr {9.349 * 0.0039 * sqrt(1.0 / 16.0 + 1.0 / 560.0)}]
    set beta [expr {0.005**2 * (1.0 / 16.0 + 1.0 / 560.0) + (4e-9 / 16e-6)**2
                    + (4e-9 / 560e-6)**2 + 2.0 * (2e-9 / 1e-6)**2}]
    set hand [format "ratio_3sigma_pct_mirror_2x70 = %.2f" [expr {300.0 * sqrt($vt**2 + $beta)}]]
    set line [lindex [split [string trim [dict get [run_estimate] output]] \n] end]
    list $line [expr {$line eq $hand}]
} -result {{ratio_3sigma_pct_mirror_2x70 = 2.93} 1}

# Missing and garbled kit files
test pelgrom-3.1 {missing kit file fails} -body {
    set run [run_estimate -kit [file join $here absent.lib]]
    list [dict get $run code] [dict get $run output] [string match *absent.lib* [dict get $run errors]]
} -result {1 {} 1}

test pelgrom-3.2 {missing parameter fails} -setup {
    set path [kit_file [string map {factuo_mm factuo} [kit_text 0.0039 0.005 4e-9 2e-9]]]
} -body {
    set run [run_estimate -kit $path]
    list [dict get $run code] [dict get $run output] \
        [string match *sg13g2_lv_nmos_factuo_mm* [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test pelgrom-3.3 {garbled value fails} -setup {
    set path [kit_file [kit_text 0.0039x 0.005 4e-9 2e-9]]
} -body {
    set run [run_estimate -kit $path]
    list [dict get $run code] [dict get $run output] \
        [string match {*cannot read sg13g2_lv_nmos_delvto_mm value "0.0039x"*} [dict get $run errors]]
} -cleanup {
    file delete $path
} -result {1 {} 1}

test pelgrom-3.4 {empty kit file fails} -setup {
    set path [kit_file ""]
} -body {
    dict get [run_estimate -kit $path] code
} -cleanup {
    file delete $path
} -result 1

test pelgrom-3.5 {parameter defined twice fails} -setup {
    set path [kit_file "[kit_text 0.0039 0.005 4e-9 2e-9]\n.param sg13g2_lv_nmos_dl_mm = 3e-9"]
} -body {
    mirror_pelgrom::read_kit $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*:7: sg13g2_lv_nmos_dl_mm defined twice}

test pelgrom-3.6 {negative value fails} -setup {
    set path [kit_file [kit_text 0.0039 -0.005 4e-9 2e-9]]
} -body {
    mirror_pelgrom::read_kit $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*cannot read sg13g2_lv_nmos_factuo_mm value "-0.005"}

# Schematic devices
test pelgrom-4.1 {reference and output sizes from a schematic} -body {
    set devices [mirror_pelgrom::read_cell [file join [file dirname $here] cells mirror_2x48.spice]]
    lmap value [list [dict get $devices ref w] [dict get $devices ref l] [dict get $devices out w]] {
        format %.4g [expr {$value * 1e6}]
    }
} -result {16 1 384}

test pelgrom-4.2 {missing schematic fails} -body {
    set run [run_estimate -cells [file join $here absent]]
    list [dict get $run code] [dict get $run output]
} -result {1 {}}

cleanupTests
