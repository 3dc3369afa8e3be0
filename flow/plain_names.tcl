# Plain instance names

# Rename every escaped instance
# The flow's flattened names hold brackets, dots and slashes. The final step
# writes the netlist, the DEF and the extraction after this hook, so all of
# them carry the same plain names.
set block [ord::get_db_block]
set taken [dict create]
set insts [$block getInsts]
foreach inst $insts { dict set taken [$inst getName] 1 }
set renamed 0
foreach inst $insts {
    set name [$inst getName]
    set plain [regsub -all {[][\\./]+} $name _]
    if {$plain eq $name} continue
    if {[dict exists $taken $plain]} { error "plain_names: plain name $plain of $name is taken" }
    $inst rename $plain
    dict set taken $plain 1
    incr renamed
}
puts "plain_names: gave $renamed of [llength $insts] instances plain names"
