# xschem setup for the sky130 schematics, on top of the PDK's own
set madpas_kit_dir [file dirname [file normalize [info script]]]
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# Our folders go first, and each shared symbol finds its schematic in this kit's folder.
set XSCHEM_LIBRARY_PATH "$madpas_kit_dir:[file dirname $madpas_kit_dir]$XSCHEM_LIBRARY_PATH"
set search_schematic 1
set top_is_subckt 1
