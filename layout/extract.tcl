# Merged block extraction

# Name the files
# Magic runs this from the project root through layout/batch.tcl, for the
# block named in EXTRACT_CELL. Parallel units merge into one device a weight,
# as the schematic has, so that a transient simulates 16 devices a slice and
# not 220, and 96 a switch block and not about 780.
set cell $env(EXTRACT_CELL)
set layout build/layout/$cell.gds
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
# Each device is NAME drain gate source bulk model, with m units.
set ports {}
set wanted {}
foreach line [readLines $schematic] {
    if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s.*\mm=([0-9]+)} \
            $line -> name drain gate source bulk model count]} {
        lappend wanted [list $name $drain $gate $source $bulk $model $count]
    }
}
if {[llength $ports] == 0 || [llength $wanted] == 0} {
    error "no $cell devices in $schematic"
}

# Flatten the drawn block
# Only the top cell's labels name nets. The generated devices carry
# labels of their own, which would name nets after a device pin.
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
ext2spice merge aggressive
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
say "[llength $devices] devices and [llength $capacitors] capacitors after merging"

# Name the devices as the schematic does
# Magic may give drain and source the other way round, so swap them and
# their junctions back where the schematic's order is the other one.
# pre_layout=0 keeps the kit's model from adding the fringe capacitance
# that the extraction already holds, as signoff's own extraction does.
set lines {}
set used {}
set index 0
foreach device $devices {
    lassign $device drain gate source bulk model values
    set values [regsub -nocase {\mM=} $values {m=}]
    if {![regexp -nocase {\mpre_layout=} $values]} {
        append values " pre_layout=0"
    }
    set name X$index
    incr index
    foreach entry $wanted {
        lassign $entry wantedName wantedDrain wantedGate wantedSource wantedBulk wantedModel
        if {$wantedName in $used || $gate ne $wantedGate || $model ne $wantedModel} {
            continue
        }
        if {$drain eq $wantedDrain && $source eq $wantedSource} {
            set name $wantedName
        } elseif {$drain eq $wantedSource && $source eq $wantedDrain} {
            set name $wantedName
            lassign [list $source $drain] drain source
            set values [string map {ad= as= as= ad= pd= ps= ps= pd=} $values]
        } else {
            continue
        }
        lappend used $wantedName
        break
    }
    lappend lines "$name $drain $gate $source $bulk $model $values"
}
set lines [lsort $lines]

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
puts $file "* Generated by layout/extract.tcl (make extract-$cell) from $layout. Do not edit by hand."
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
