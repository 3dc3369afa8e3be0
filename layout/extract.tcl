# Merged block extraction

# Name the files
# Magic runs this from the project root through layout/batch.tcl, for the
# block named in EXTRACT_CELL. Parallel units merge into one device a weight,
# as the schematic has, so that a transient simulates 16 devices a slice and
# not 220, and 96 a switch block and not about 780.
set cell $env(EXTRACT_CELL)
set layout build/extracted/${cell}_flat.gds
set schematic circuit/$cell.spice
set work build/extracted/merged_$cell
set output build/extracted/${cell}_merged.spice

# Print progress
proc say {text} {
    puts "extract: $text"
}

# Join continuation lines
proc readLines {path} {
    set file [open $path r]
    set lines {}
    while {[gets $file line] >= 0} {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $file
    return $lines
}

# Read the schematic
# Each device is NAME drain gate source bulk model. A resistor, NAME end end
# bulk model, is held in the same form with a gate of "-".
set ports {}
set wanted {}
foreach line [readLines $schematic] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s} \
            $line -> name drain gate source bulk model]} {
        lappend wanted [list $name $drain $gate $source $bulk $model]
    } elseif {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil|rhigh)\s} \
            $line -> name first second bulk model]} {
        lappend wanted [list $name $first - $second $bulk $model]
    }
}
if {[llength $ports] == 0 || [llength $wanted] == 0} {
    error "no $cell devices in $schematic"
}

# Read the flat block
# layout/flatten.py wrote it without the generated devices' own labels,
# which would name nets after a device pin, and in one cell, where Magic
# finds each rppd from its poly, implants and EXTBlock together.
say "reading $layout"
drc off
gds read $layout
if {[cellname list exists $cell] eq 0} {
    error "$layout holds no cell $cell"
}
load $cell
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
select top cell

# Extract with capacitance
file mkdir $work
extract path $work
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -p $work -o $work/${cell}_flat.spice
say "Magic wrote $work/${cell}_flat.spice"

# Read Magic's netlist
set devices {}
set capacitors {}
set found {}
foreach line [readLines $work/${cell}_flat.spice] {
    set line [regsub {\s*\$.*$} [string map {# {}} $line] {}]
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set found [regexp -all -inline {\S+} $names]
    } elseif {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s*(.*)$} \
            $line -> drain gate source bulk model values]} {
        lappend devices [list $drain $gate $source $bulk $model $values]
    } elseif {[regexp -nocase {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(rppd|rsil|rhigh)\s*(.*)$} \
            $line -> first second bulk model values]} {
        if {$first ne $second} {
            lappend devices [list $first - $second $bulk $model $values]
        }
    } elseif {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> a b value]} {
        if {$a ne $b && $value ne "0"} {
            lappend capacitors [list $a $b $value]
        }
    } elseif {[regexp {^[A-Za-z]} $line]} {
        error "unexpected line in Magic's netlist: $line"
    }
}
foreach port $ports {
    if {$port ni $found} {
        error "the layout has no port $port"
    }
}
say "[llength $devices] fingers and [llength $capacitors] capacitors"

# Read a SPICE number
proc spiceValue {text} {
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3]
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnumk]?)$} $text -> number prefix]} {
        error "cannot read the number $text"
    }
    if {$prefix eq ""} {
        return $number
    }
    return [expr {$number * [dict get $scale [string tolower $prefix]]}]
}

# Merge the fingers into one device a weight
# Magic's own merge keeps the junctions of one finger, and fingers that share
# a contact differ, so every finger is read apart and a device's junction
# areas and perimeters are summed here, then written per finger, since
# ngspice multiplies them by m. Magic may give drain and source the other way
# round, so a finger's junctions are swapped back to the schematic's order.
set merged [dict create]
set index 0
foreach device $devices {
    lassign $device drain gate source bulk model values
    set parameters [dict create m 1]
    foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} $values] {
        dict set parameters [string tolower $key] $value
    }
    set name ""
    foreach entry $wanted {
        lassign $entry wantedName wantedDrain wantedGate wantedSource wantedBulk wantedModel
        if {$gate ne $wantedGate || $model ne $wantedModel || $bulk ne $wantedBulk} {
            continue
        }
        if {$drain eq $wantedDrain && $source eq $wantedSource} {
            set name $wantedName
        } elseif {$drain eq $wantedSource && $source eq $wantedDrain} {
            set name $wantedName
            lassign [list $source $drain] drain source
            foreach {one other} {ad as pd ps} {
                if {[dict exists $parameters $one]} {
                    set swapped [dict get $parameters $other]
                    dict set parameters $other [dict get $parameters $one]
                    dict set parameters $one $swapped
                }
            }
        } else {
            continue
        }
        break
    }
    if {$name eq ""} {
        set name X$index
        incr index
    }
    set size "w=[dict get $parameters w] l=[dict get $parameters l]"
    if {![dict exists $merged $name]} {
        dict set merged $name [dict create nets "$drain $gate $source $bulk $model" size $size \
            count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    } elseif {[dict get $merged $name nets] ne "$drain $gate $source $bulk $model" || \
            [dict get $merged $name size] ne $size} {
        error "the fingers of $name differ in nets or size"
    }
    set fingers [dict get $parameters m]
    dict set merged $name count [expr {[dict get $merged $name count] + $fingers}]
    foreach key {ad as pd ps} {
        if {[dict exists $parameters $key]} {
            set value [expr {[spiceValue [dict get $parameters $key]] * $fingers}]
            dict set merged $name $key [expr {[dict get $merged $name $key] + $value}]
        }
    }
}

# Compare two device lines by the schematic's order
# Devices that the schematic lacks come last, by name.
proc compareDevices {order one other} {
    set first [lsearch -exact $order [lindex $one 0]]
    set second [lsearch -exact $order [lindex $other 0]]
    if {$first < 0} {
        set first [llength $order]
    }
    if {$second < 0} {
        set second [llength $order]
    }
    if {$first != $second} {
        return [expr {$first - $second}]
    }
    return [string compare $one $other]
}

# Write one line a device
# pre_layout=0 keeps the kit's model from adding the fringe capacitance
# that the extraction already holds, as signoff's own extraction does.
set lines {}
# A resistor keeps its ends and bulk and its size alone.
dict for {name device} $merged {
    set count [dict get $device count]
    lassign [dict get $device nets] drain gate source bulk model
    if {$gate eq "-"} {
        lappend lines "$name $drain $source $bulk $model [dict get $device size]"
        continue
    }
    set junctions ""
    foreach key {ad as pd ps} {
        append junctions [format " %s=%.6g" $key [expr {[dict get $device $key] / $count}]]
    }
    set multiplier [expr {$count > 1 ? " m=$count" : ""}]
    lappend lines "$name [dict get $device nets]$junctions [dict get $device size]$multiplier pre_layout=0"
}

# Keep the schematic's device order
# ngspice's matrix ordering follows the netlist, and in the cells bench's dc
# sweep the switch block's devices in name order took 17 times as long to
# converge as in the schematic's order.
set order [lmap entry $wanted {lindex $entry 0}]
set lines [lsort -command [list compareDevices $order] $lines]

# Read a capacitance in fF
proc femtofarads {value} {
    set scale [dict create a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9]
    if {[regexp -nocase {^([0-9.eE+-]+)([afpnu]?)$} $value -> number prefix]} {
        if {$prefix eq ""} {
            return [expr {$number * 1e15}]
        }
        return [expr {$number * [dict get $scale [string tolower $prefix]]}]
    }
    error "cannot read the capacitance $value"
}

# Add a capacitance between two nodes
proc addCapacitance {a b femto} {
    global coupling
    if {$a eq $b} {
        return
    }
    set pair [lsort [list $a $b]]
    if {[dict exists $coupling $pair]} {
        set femto [expr {$femto + [dict get $coupling $pair]}]
    }
    dict set coupling $pair $femto
}

# Collect the capacitance of each pair of nodes
set coupling [dict create]
foreach capacitor $capacitors {
    lassign $capacitor a b value
    addCapacitance $a $b [femtofarads $value]
}
set magicTotal 0.0
foreach femto [dict values $coupling] {
    set magicTotal [expr {$magicTotal + $femto}]
}

# Find the floating pieces
# The edge dummies are poly alone, so capacitors are all that touch them.
set connected $ports
foreach device $devices {
    lappend connected {*}[lrange $device 0 3]
}
set floating {}
foreach pair [dict keys $coupling] {
    foreach node $pair {
        if {$node ni $connected && $node ni $floating} {
            lappend floating $node
        }
    }
}
set floating [lsort $floating]

# Fold the floating pieces into their neighbours
# The star-mesh transform removes a node that only capacitors touch with
# no change at any frequency, so ngspice meets no node without a DC path.
foreach node $floating {
    set neighbours [dict create]
    set sum 0.0
    dict for {pair femto} $coupling {
        if {$node in $pair} {
            set other [lindex $pair [expr {[lindex $pair 0] eq $node}]]
            dict set neighbours $other $femto
            set sum [expr {$sum + $femto}]
            set coupling [dict remove $coupling $pair]
        }
    }
    set others [dict keys $neighbours]
    for {set i 0} {$i < [llength $others]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
            set a [lindex $others $i]
            set b [lindex $others $j]
            addCapacitance $a $b [expr {[dict get $neighbours $a] * [dict get $neighbours $b] / $sum}]
        }
    }
}

# Sort the capacitors
# Magic's order varies from run to run. Drop what is below 1 aF.
set sorted {}
set total 0.0
dict for {pair femto} $coupling {
    if {$femto >= 1e-3} {
        lappend sorted [list {*}$pair $femto]
        set total [expr {$total + $femto}]
    }
}
set sorted [lsort -index 1 [lsort -index 0 $sorted]]

# Write the netlist
set file [open $output w]
puts $file "* $cell, extracted"
puts $file "* Generated by layout/extract.tcl (make extract-$cell) from build/layout/$cell.gds. Do not edit by hand."
puts $file "* Magic with capacitance only, parallel units merged into one device a weight,"
puts $file "* floating edge dummies folded into the capacitance between their neighbours."
puts $file ".subckt $cell $ports"
foreach line $lines {
    puts $file $line
}
set index 0
foreach capacitor $sorted {
    lassign $capacitor a b femto
    puts $file [format "Cw%d %s %s %.6gf" $index $a $b $femto]
    incr index
}
puts $file ".ends $cell"
close $file
say [format "Magic found %.1f fF, %d floating nodes folded" $magicTotal [llength $floating]]
say [format "wrote %s, %d devices, %d capacitors of %.1f fF in all" $output [llength $lines] [llength $sorted] $total]
