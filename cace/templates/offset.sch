v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false
value="* offset bench for the CACE datasheet, written by cace/templates/write_templates.py from cace/ota.yaml
.include CACE\{root\}/build/cace/headers/offset_CACE\{corner\}_sample_CACE\{seed\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/cells.spice
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/bodies/offset.spice
.control
let datasheet_vos = vos_mv*0.001
echo $&datasheet_vos > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
