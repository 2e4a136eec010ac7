# munco_core's netlist for the benches: Magic's C-only extraction of build/core/munco_core.gds
# with the same settings as the sign-off's own (`signoff help drawn`: lvs names, flat, every
# capacitor), plus `ext2spice merge aggressive`, which joins a device's parallel fingers into one
# instance with M = fingers. The generators draw 24-finger varactors, 20-finger pairs and
# four-finger DAC units as one device a finger: about 510 transistors, against 51 once merged
# (77 devices with the MIMs and resistors), and ngspice's time goes with the transistor count
# (tune at tt took 9 times the schematic's).
# Nothing else changes: the same devices, nets and capacitors. signoff/munco.toml names the
# result as munco_core's `extracted` netlist; the sign-off matches it against the schematic.
# Run from the project's root (make core-ext):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract_core.tcl
# Writes build/core/ext/munco_core.spice.
set out [pwd]/build/core/ext
file delete -force $out
file mkdir $out
cd $out
crashbackups stop
drc off
gds read ../munco_core.gds
load munco_core
select top cell
expand
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o munco_core.spice
quit -noprompt
