# Makes doc/hadsece_nvc.png from the NVC built by `make layout`. Run from the project's root:
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc doc/hadsece_nvc.tcl

set root [pwd]
cd build/layout
load hadsece_nvc
select top cell
expand
plot pnm hadsece_nvc.pnm 1000

# Magic's null display draws no metal, so the picture shows wells, diffusion and cuts.
exec convert hadsece_nvc.pnm -trim -resize 600x600 -colors 16 $root/doc/hadsece_nvc.png
file delete hadsece_nvc.pnm
quit -noprompt
