# ------------------------------------------------------------------
# mirror_pelgrom.tcl   Pelgrom estimate of the mirror ratio spread
# ------------------------------------------------------------------

namespace eval mirror_pelgrom {
    variable usage "usage: tclsh sizing/mirror_pelgrom.tcl ?-kit FILE? ?-cells DIR?"

    variable kit_names {
        delvto sg13g2_lv_nmos_delvto_mm
        factuo sg13g2_lv_nmos_factuo_mm
        dw     sg13g2_lv_nmos_dw_mm
        dl     sg13g2_lv_nmos_dl_mm
    }

    # gm/Id at tt
    # From the ratio bench on the schematic, signoff sim signoff/primitives.toml
    # ratio --schematic --corner tt. Reference and output share it, as they
    # run at one gate voltage and one current density. The three tail
    # mirrors share the reference of 2 x 4 um at 100 uA, and the bench
    # gives 9.3491 for each of them.
    variable gm_id {
        mirror_1x8  6.699
        mirror_2x48 9.349
        mirror_2x60 9.349
        mirror_2x70 9.349
    }
}

# Plain number, or one with a SPICE scale suffix
proc mirror_pelgrom::parse_value {text} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    foreach {suffix scale} $scales {
        set number [string range $text 0 end-[string length $suffix]]
        if {[string match *$suffix $text] && [string is double -strict $number]} {
            return [expr {$number * $scale}]
        }
    }
    error "cannot read value \"$text\""
}

# Whole text of an input file
proc mirror_pelgrom::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text    [read $channel]
    close $channel
    return $text
}

# Mismatch parameters of sg13_lv_nmos
# The kit scales delvto and factuo by 1/sqrt(W L) in um2 and applies dw
# and dl unscaled, once for each device instance.
proc mirror_pelgrom::read_kit {path} {
    variable kit_names
    set text [read_text $path "kit mismatch file"]

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^\s*\.param\s+(\S+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            error "$path:$number: $name defined twice"
        }
        dict set found $name [list $value $number]
    }

    set kit {}
    foreach {key name} $kit_names {
        if {![dict exists $found $name]} {
            error "$path: no parameter $name"
        }
        lassign [dict get $found $name] value number
        if {![string is double -strict $value] || $value < 0} {
            error "$path:$number: cannot read $name value \"$value\""
        }
        dict set kit $key [expr {double($value)}]
    }
    return $kit
}

# Reference and output devices of a mirror schematic
proc mirror_pelgrom::read_cell {path} {
    set text [read_text $path schematic]

    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$} \
                $line -> drain gate parameters]} {
            continue
        }
        set device {}
        foreach field $parameters {
            if {[regexp -nocase {^(w|l)=(\S+)$} $field -> key value]} {
                dict set device [string tolower $key] [parse_value $value]
            }
        }
        if {![dict exists $device w] || ![dict exists $device l]} {
            error "$path: device on $drain without w and l"
        }
        if {$drain eq "ref" && $gate eq "ref"} {
            dict set devices ref $device
        } elseif {$drain eq "out" && $gate eq "ref"} {
            dict set devices out $device
        }
    }
    foreach role {ref out} {
        if {![dict exists $devices $role]} {
            error "$path: no $role device"
        }
    }
    return $devices
}

# One-sigma ratio error in percent
# Each device carries its own threshold and beta error, so the two add in
# power. W and L are in metres.
proc mirror_pelgrom::sigma_pct {kit ref out gm_id} {
    set vt_squared   0.0
    set beta_squared 0.0
    foreach device [list $ref $out] {
        set w    [dict get $device w]
        set l    [dict get $device l]
        set area [expr {$w * $l * 1e12}]
        set vt_squared   [expr {$vt_squared + [dict get $kit delvto]**2 / $area}]
        set beta_squared [expr {$beta_squared + [dict get $kit factuo]**2 / $area
                                + ([dict get $kit dw] / $w)**2
                                + ([dict get $kit dl] / $l)**2}]
    }
    return [expr {100.0 * sqrt($gm_id**2 * $vt_squared + $beta_squared)}]
}

proc mirror_pelgrom::main {arguments} {
    variable usage
    variable gm_id

    if {[info exists ::env(PDK_ROOT)]} {
        set kit_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models \
            sg13g2_moslv_mismatch.lib]
    } else {
        set kit_path ""
    }
    set cells_dir cells
    foreach {option value} $arguments {
        switch -- $option {
            -kit    { set kit_path  $value }
            -cells  { set cells_dir $value }
            default { puts stderr $usage; return 1 }
        }
    }
    if {[llength $arguments] % 2 || $kit_path eq ""} {
        puts stderr $usage
        return 1
    }

    if {[catch {
        set kit [read_kit $kit_path]
        set lines {}
        dict for {cell ratio_gm_id} $gm_id {
            set devices [read_cell [file join $cells_dir $cell.spice]]
            set sigma   [sigma_pct $kit [dict get $devices ref] [dict get $devices out] $ratio_gm_id]
            lappend lines [format "ratio_3sigma_pct_%s = %.2f" $cell [expr {3.0 * $sigma}]]
        }
    } message]} {
        puts stderr "mirror_pelgrom: $message"
        return 1
    }
    puts [join $lines \n]
    return 0
}

if {[info script] eq $::argv0} {
    exit [mirror_pelgrom::main $::argv]
}
