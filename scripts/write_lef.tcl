# magic -dnull -noconsole -rcfile <kit magicrc> scripts/write_lef.tcl with ZOCAL_GDS, ZOCAL_CELL, ZOCAL_LEF set
gds readonly true
gds read $env(ZOCAL_GDS)
load $env(ZOCAL_CELL)
select top cell
lef write $env(ZOCAL_LEF)
quit -noprompt
