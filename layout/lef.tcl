# LEF abstract of the macro from its GDS, run by make lef in build/lef
gds readonly true
gds read ../gds/fm_top.gds
load fm_top
select top cell
port makeall
lef write fm_top -hide
quit -noprompt
