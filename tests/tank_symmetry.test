# ------------------------------------------------------------------
# tank_symmetry.test   Tests of the tank net capacitance balance
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] checks tank_symmetry.tcl]
set cases  [file join $here cases symmetry]
source $script

proc case {name} {
    return [file join $::cases $name.spice]
}

# Run the script as a program
proc run_check {args} {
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

# Figure lines to a dictionary
proc figures {output} {
    set result {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Failure seen from the command line
proc failure {run} {
    set errors [string trim [dict get $run errors]]
    return [list [dict get $run code] [dict get $run output] \
        [llength [split $errors \n]] [expr {$errors ne ""}]]
}

proc net_caps {text args} {
    set netlist [tank_symmetry::parse_text $text]
    set result  {}
    foreach net $args {
        lappend result [tank_symmetry::net_cap $netlist $net]
    }
    return $result
}

# Just past the limit
test symmetry-1.1 {1.01 % mismatch prints as 1.0100} -body {
    set run [run_check [case past_one_pct] tankp tankn]
    list [dict get $run code] [dict get [figures [dict get $run output]] crossing_mismatch_pct]
} -result {0 1.0100}

test symmetry-1.2 {1.01 % mismatch lies above 1} -body {
    lassign [tank_symmetry::measure [case past_one_pct] tankp tankn] cap_p cap_n mismatch
    list $cap_p $cap_n [expr {$mismatch == 1.01}] [expr {$mismatch > 1.0}] \
        [format %.4f $mismatch]
} -result {157.0390625 155.4609375 1 1 1.0100}

test symmetry-1.3 {2.01 % mismatch lies above the tank_symmetry row} -body {
    set run [run_check -name tank_cap_mismatch_pct [case past_two_pct] tankp tankn]
    set mismatch [dict get [figures [dict get $run output]] tank_cap_mismatch_pct]
    list [dict get $run code] $mismatch [expr {$mismatch > 2.0}]
} -result {0 2.0100 1}

test symmetry-1.4 {three lines in name = number form} -body {
    dict get [run_check [case past_one_pct] tankp tankn] output
} -result "cap_tankp_ff = 157.0391\ncap_tankn_ff = 155.4609\ncrossing_mismatch_pct = 1.0100\n"

# Order of the nets
test symmetry-2.1 {larger cap on either net gives the same figure} -body {
    lassign [tank_symmetry::measure [case larger_on_p] tankp tankn] p_first n_first mismatch_p
    lassign [tank_symmetry::measure [case larger_on_n] tankp tankn] p_second n_second mismatch_n
    list [expr {$p_first > $n_first}] [expr {$n_second > $p_second}] \
        [expr {$p_first == $n_second}] [expr {$mismatch_p == $mismatch_n}]
} -result {1 1 1 1}

test symmetry-2.2 {larger cap on either net through the command line} -body {
    set first  [figures [dict get [run_check [case larger_on_p] tankp tankn] output]]
    set second [figures [dict get [run_check [case larger_on_n] tankp tankn] output]]
    list [dict get $first cap_tankp_ff] [dict get $second cap_tankn_ff] \
        [dict get $first crossing_mismatch_pct] [dict get $second crossing_mismatch_pct]
} -result {27.8000 27.8000 17.6125 17.6125}

test symmetry-2.3 {swapped arguments give the same figure} -body {
    lassign [tank_symmetry::measure [case larger_on_p] tankp tankn] - - forward
    lassign [tank_symmetry::measure [case larger_on_p] tankn tankp] - - backward
    expr {$forward == $backward}
} -result 1

# Pieces of a split net
test symmetry-3.1 {pieces are summed into their net} -body {
    set netlist [tank_symmetry::read_netlist [case split_nets]]
    list [expr {[tank_symmetry::net_cap $netlist tankp] == 10.0 + 5.0 + 2.5 + 1.0}] \
        [expr {[tank_symmetry::net_cap $netlist tankn] == 12.0 + 4.5 + 1.0}]
} -result {1 1}

test symmetry-3.2 {cap between a net and its own piece adds nothing} -body {
    net_caps "C0 tankp tankp__1 7f\nC1 tankp__2 tankp__1 3f\nC2 tankp vss 1f" tankp
} -result 1.0

test symmetry-3.3 {only a double underscore marks a piece} -body {
    net_caps "C0 tankpx vss 4f\nC1 tankp_1 vss 2f\nC2 tankp__x vss 1f" tankp
} -result 1.0

test symmetry-3.4 {cap between the two nets counts on both} -body {
    net_caps "C0 tankp tankn__2 0.5f\nC1 tankp vss 1f" tankp tankn
} -result {1.5 0.5}

test symmetry-3.5 {split nets through the command line} -body {
    dict get [run_check [case split_nets] tankp tankn] output
} -result "cap_tankp_ff = 18.5000\ncap_tankn_ff = 17.5000\ncrossing_mismatch_pct = 5.5556\n"

# Missing net
test symmetry-4.1 {missing net fails on the command line} -body {
    set run [run_check [case missing_net] tankp tankn]
    list {*}[failure $run] [string match *tankn* [dict get $run errors]]
} -result {1 {} 1 1 1}

test symmetry-4.2 {missing net fails in the procedure} -body {
    tank_symmetry::measure [case missing_net] tankp tankn
} -returnCodes error -match glob -result {net tankn not found in *}

# Empty netlist
# The empty file is made at run time, as a file in the tree carries a banner.
proc empty_file {} {
    close [file tempfile path .spice]
    return $path
}

test symmetry-5.1 {empty file fails on the command line} -setup {
    set empty [empty_file]
} -body {
    failure [run_check $empty tankp tankn]
} -cleanup {
    file delete $empty
} -result {1 {} 1 1}

test symmetry-5.2 {empty file fails in the procedure} -setup {
    set empty [empty_file]
} -body {
    list [file size $empty] [catch {tank_symmetry::read_netlist $empty} message] \
        [string match {* holds no element lines} $message]
} -cleanup {
    file delete $empty
} -result {0 1 1}

test symmetry-5.3 {netlist with no element fails} -body {
    failure [run_check [case comments_only] tankp tankn]
} -result {1 {} 1 1}

# Garbled lines
test symmetry-6.1 {line with an unknown first character fails} -body {
    failure [run_check [case garbled] tankp tankn]
} -result {1 {} 1 1}

test symmetry-6.2 {unknown first character fails in the procedure} -body {
    tank_symmetry::read_netlist [case garbled]
} -returnCodes error -match glob -result {*garbled.spice:7: cannot parse line*}

test symmetry-6.3 {expression in braces fails} -body {
    failure [run_check [case garbled_value] tankp tankn]
} -result {1 {} 1 1}

test symmetry-6.4 {capacitor line without a value fails} -body {
    failure [run_check [case short_capacitor] tankp tankn]
} -result {1 {} 1 1}

test symmetry-6.5 {negative capacitance fails} -body {
    failure [run_check [case negative_cap] tankp tankn]
} -result {1 {} 1 1}

test symmetry-6.6 {values that do not parse} -body {
    set failed {}
    foreach text {{{1f}} 1x abc 1e -1f {} 1..5f 1f2 1e-15.5 1e400} {
        lappend failed [catch {tank_symmetry::parse_value $text}]
    }
    set failed
} -result {1 1 1 1 1 1 1 1 1 1}

test symmetry-6.7 {unknown keyword in the value field fails} -body {
    tank_symmetry::parse_text "C0 tankp vss w=1f"
} -returnCodes error -match glob -result {*cannot read capacitance value "w=1f"}

test symmetry-6.8 {line starting with a digit fails} -body {
    tank_symmetry::parse_text "C0 tankp vss 1f\n0 tankp vss 1f"
} -returnCodes error -match glob -result {netlist:2: cannot parse line*}

# Missing file
test symmetry-7.1 {missing file fails on the command line} -body {
    failure [run_check [case absent] tankp tankn]
} -result {1 {} 1 1}

test symmetry-7.2 {missing file fails in the procedure} -body {
    tank_symmetry::read_netlist [case absent]
} -returnCodes error -match glob -result {no netlist at *absent.spice}

test symmetry-7.3 {directory in place of a file fails} -body {
    failure [run_check $cases tankp tankn]
} -result {1 {} 1 1}

# Hand sum of three capacitors
test symmetry-8.1 {three capacitors match the hand sum} -body {
    set cap_p    [expr {1.5 + 0.25}]
    set cap_n    [expr {0.25 + 2000.0}]
    set mismatch [expr {100.0 * ($cap_n - $cap_p) / (($cap_p + $cap_n) / 2.0)}]
    lassign [tank_symmetry::measure [case three_caps] tankp tankn] got_p got_n got_mismatch
    list [expr {$got_p == $cap_p}] [expr {$got_n == $cap_n}] [expr {$got_mismatch == $mismatch}]
} -result {1 1 1}

test symmetry-8.2 {three capacitors through the command line} -body {
    set cap_p    [expr {1.5 + 0.25}]
    set cap_n    [expr {0.25 + 2000.0}]
    set mismatch [expr {100.0 * ($cap_n - $cap_p) / (($cap_p + $cap_n) / 2.0)}]
    set run [run_check [case three_caps] tankp tankn]
    expr {[dict get $run output] eq [format \
        "cap_tankp_ff = %.4f\ncap_tankn_ff = %.4f\ncrossing_mismatch_pct = %.4f\n" \
        $cap_p $cap_n $mismatch]}
} -result 1

# Value suffixes
test symmetry-9.1 {scale suffixes in femtofarads} -body {
    set values {}
    foreach text {1f 0.002p 3e-15 4fF 5F 2.5E-15 +1.e-15 1.5n 1u 1m 2meg 1k 10 .5f 08f} {
        lappend values [tank_symmetry::parse_value $text]
    }
    set values
} -result {1.0 2.0 3.0 4.0 5.0 2.5 1.0 1500000.0 1000000000.0 1000000000000.0 2e+21 1e+18 10000000000000000.0 0.5 8.0}

test symmetry-9.2 {mil is not read as milli} -body {
    expr {[tank_symmetry::parse_value 1mil] == 25.4e-6 * 1e15}
} -result 1

test symmetry-9.3 {keyword values and mixed notations in a netlist} -body {
    set netlist [tank_symmetry::read_netlist [case suffixes]]
    list [tank_symmetry::net_cap $netlist tankp] [tank_symmetry::net_cap $netlist tankn]
} -result {10.0 10.0}

test symmetry-9.4 {keyword value with spaces around the equals sign} -body {
    net_caps "C0 tankp vss C = 2f\nC1 tankp vss VALUE= 1p" tankp
} -result 1002.0

# Case of net names
test symmetry-10.1 {net names match in any case} -body {
    lassign [tank_symmetry::measure [case mixed_case] TANKP tankN] cap_p cap_n
    list $cap_p $cap_n
} -result {10.0 10.0}

test symmetry-10.2 {figure names keep the case given} -body {
    dict keys [figures [dict get [run_check [case mixed_case] TankP tankn] output]]
} -result {cap_TankP_ff cap_tankn_ff crossing_mismatch_pct}

# Continuation lines
test symmetry-11.1 {continued lines are joined} -body {
    lassign [tank_symmetry::measure [case continuation] tankp tankn] cap_p cap_n
    list $cap_p $cap_n
} -result {12.0 11.5}

test symmetry-11.2 {continuation with no line before it fails} -body {
    tank_symmetry::parse_text "* header\n+ tankp vss 1f\nC0 tankp vss 1f"
} -returnCodes error -match glob -result {netlist:2: continuation line*}

# Zero capacitance
test symmetry-12.1 {net with zero capacitance fails on the command line} -body {
    set run [run_check [case zero_cap] tankp tankn]
    list {*}[failure $run] [string match *tankn* [dict get $run errors]]
} -result {1 {} 1 1 1}

test symmetry-12.2 {net with zero capacitance fails in the procedure} -body {
    tank_symmetry::measure [case zero_cap] tankp tankn
} -returnCodes error -match glob -result {net tankn has no capacitance in *}

# Directives and other elements
test symmetry-13.1 {directives and other elements are skipped} -body {
    set text [join {
        ".include models.lib"
        ".lib cornerMOSlv.lib mos_tt"
        ".param wn=4u"
        ".option scale=1e-6"
        ".options savecurrents"
        ".global vdd vss"
        ".model cm c"
        ".temp 27"
        "R0 tankp tankp__1 0.5"
        "L0 tankp tankn 1n"
        "M0 tankp tankn vss vss nmos w=wn l=0.13u"
        "X0 tankp tankn vss vss sg13_lv_nmos"
        "D0 vss tankp dantenna"
        "Q0 tankp tankn vss npn13g2"
        "V0 vdd vss 1.2"
        "I0 vdd tankp 1m"
        "E0 a b c d 1"
        "K0 L0 L1 0.9"
        "B0 a b v=1"
        "C0 tankp vss 2f"
        "c1 tankn vss 3f"
    } \n]
    set netlist [tank_symmetry::parse_text $text]
    list [dict get $netlist elements] [llength [dict get $netlist capacitors]] \
        [tank_symmetry::net_cap $netlist tankp] [tank_symmetry::net_cap $netlist tankn]
} -result {13 2 2.0 3.0}

test symmetry-13.2 {nothing after .end is read} -body {
    net_caps "C0 tankp vss 1f\n.end\n#garbage\nC1 tankp vss 5f" tankp
} -result 1.0

test symmetry-13.3 {subcircuit ports count as found nets} -body {
    set netlist [tank_symmetry::parse_text ".subckt top tankp tankn\nC0 tankp vss 1f\n.ends"]
    list [tank_symmetry::net_found $netlist tankn] [tank_symmetry::net_found $netlist tankq]
} -result {1 0}

# Arguments
test symmetry-14.1 {no arguments print the usage} -body {
    set run [run_check]
    list [dict get $run code] [string match usage:* [dict get $run errors]]
} -result {1 1}

test symmetry-14.2 {-name without enough arguments fails} -body {
    set run [run_check -name figure [case three_caps] tankp]
    list [dict get $run code] [string match usage:* [dict get $run errors]]
} -result {1 1}

test symmetry-14.3 {unknown option fails} -body {
    set run [run_check -figure x [case three_caps] tankp tankn]
    list [dict get $run code] [string match usage:* [dict get $run errors]]
} -result {1 1}

test symmetry-14.4 {the same net twice fails} -body {
    failure [run_check [case three_caps] tankp TANKP]
} -result {1 {} 1 1}

test symmetry-14.5 {-name sets the figure name} -body {
    set run [run_check -name layout.tank_cap_mismatch_pct [case three_caps] tankp tankn]
    lindex [split [string trim [dict get $run output]] \n] end
} -result {layout.tank_cap_mismatch_pct = 199.6503}


# ------------------------------------------------------------------
# Net names from the manifest
# ------------------------------------------------------------------
proc manifest {name} {
    return [file join $::cases $name.manifest]
}

test symmetry-15.1 {manifest names the nets} -body {
    set run [run_check -manifest [manifest pair] [case larger_on_p]]
    list [dict get $run code] [dict exists [figures [dict get $run output]] cap_tankp_ff] \
        [dict exists [figures [dict get $run output]] cap_tankn_ff]
} -result {0 1 1}

test symmetry-15.2 {manifest gives the same figure as named nets} -body {
    set named [figures [dict get [run_check [case larger_on_p] tankp tankn] output]]
    set read  [figures [dict get [run_check -manifest [manifest pair] [case larger_on_p]] output]]
    expr {[dict get $named crossing_mismatch_pct] eq [dict get $read crossing_mismatch_pct]}
} -result 1

test symmetry-15.3 {missing manifest fails} -body {
    failure [run_check -manifest [manifest absent] [case larger_on_p]]
} -result {1 {} 1 1}

test symmetry-15.4 {manifest without tank nets fails} -body {
    failure [run_check -manifest [manifest no_tank] [case larger_on_p]]
} -result {1 {} 1 1}

test symmetry-15.5 {garbled manifest fails} -body {
    failure [run_check -manifest [manifest garbled] [case larger_on_p]]
} -result {1 {} 1 1}

test symmetry-15.6 {manifest and net names together fail} -body {
    failure [run_check -manifest [manifest pair] [case larger_on_p] tankp tankn]
} -result {1 {} 1 1}

cleanupTests
