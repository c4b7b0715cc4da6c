# magic -dnull -noconsole -rcfile <kit magicrc> scripts/write_lef.tcl with ZOCAL_GDS, ZOCAL_CELL, ZOCAL_LEF and ZOCAL_OUTPUTS set
gds readonly true
gds read $env(ZOCAL_GDS)

# magic only reports a GDS it cannot read, and load would then make an empty cell whose LEF looks valid
if {[cellname list exists $env(ZOCAL_CELL)] eq "0"} {
    puts stderr "write_lef: no cell $env(ZOCAL_CELL) read from $env(ZOCAL_GDS)"
    exit 1
}
load $env(ZOCAL_CELL)
select top cell
select area
if {[string trim [join [what -list]]] eq ""} {
    puts stderr "write_lef: cell $env(ZOCAL_CELL) in $env(ZOCAL_GDS) is empty"
    exit 1
}

# directions: the outputs named in ZOCAL_OUTPUTS, the rails as supplies, every other port an input
select top cell
set outputs [expr {[info exists env(ZOCAL_OUTPUTS)] ? $env(ZOCAL_OUTPUTS) : ""}]
set names {}
set index [port first]
while {$index != -1} {
    set name [port $index name]
    lappend names $name
    if {$name eq "VCC"} {
        port $name class inout
        port $name use power
    } elseif {$name eq "VEE"} {
        port $name class inout
        port $name use ground
    } elseif {[lsearch -exact $outputs $name] >= 0} {
        port $name class output
    } else {
        port $name class input
    }
    set index [port $index next]
}
foreach name $outputs {
    if {[lsearch -exact $names $name] < 0} {
        puts stderr "write_lef: output $name is no port of $env(ZOCAL_CELL)"
        exit 1
    }
}

select top cell
lef write $env(ZOCAL_LEF)
quit -noprompt
