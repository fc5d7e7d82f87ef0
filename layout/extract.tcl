# Capacitance-only extraction of the drawn integ1 for simulation: magic -dnull -noconsole -rcfile <kit magicrc> layout/extract.tcl

# Magic writes a device of n fingers as n devices, which costs the modulator runs twice the device
# evaluations of the schematic and gives each finger its own mismatch draw as a small device. We merge
# the fingers (ext2spice writes M=n) and fold M back into one device of n fingers with the drawn totals,
# so it is evaluated once and drawn with the mismatch of its whole area, as in the schematic.

set gds build/layout/integ1.gds
set raw build/layout/integ1.merged.spice
set out build/layout/integ1.pex.spice

crashbackups stop
drc off
gds read $gds
load integ1
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract path build/layout
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -p build/layout -o $raw

proc scale {value factor} {
    regexp {^([0-9.eE+-]+)([a-z]*)$} $value -> number unit
    return "[format %.6g [expr {$number * $factor}]]$unit"
}

# ext2spice writes the wiring capacitors in an order that changes from one run to the next. The
# order of the matrix entries then changes the rounding, and with it where a long transient stops on
# a time step, so we write them sorted by their nets and numbered afresh.
set input [open $raw]
set output [open $out w]
puts $output "* integ1 extracted by layout/extract.tcl from build/layout/integ1.gds, fingers folded"
set folded 0
set wiring {}
while {[gets $input line] >= 0} {
    if {[regexp {^(X\S+ .* sg13_hv_[np]mos) (.*) M=([0-9]+)$} $line -> head params fingers]} {
        set kept {}
        foreach pair $params {
            lassign [split $pair =] key value
            if {$key in {w ad as pd ps}} {set value [scale $value $fingers]}
            lappend kept $key=$value
        }
        set line "$head [join $kept] ng=$fingers"
        incr folded
    } elseif {[regexp {M=} $line]} {
        error "unexpected multiplier: $line"
    } elseif {[regexp {^C\S+ (\S+) (\S+) (\S+)(.*)$} $line -> a b value rest]} {
        lappend wiring [list {*}[lsort [list $a $b]] $value $rest]
        continue
    } elseif {[regexp {^\.ends} $line]} {
        set number 0
        foreach cap [lsort -unique $wiring] {
            lassign $cap a b value rest
            puts $output "C$number $a $b $value$rest"
            incr number
        }
        if {$number != [llength $wiring]} {error "two wiring capacitors are alike"}
        set wiring {}
    } elseif {[regexp {^C} $line]} {
        error "unexpected capacitor: $line"
    }
    puts $output $line
}
close $input
close $output
puts "folded $folded devices into $out"
quit -noprompt
