v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false
value="* startup bench for the CACE datasheet, written by cace/templates/write_templates.py from cace/ota.yaml
.include CACE\{root\}/build/cace/headers/startup_CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/cells.spice
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/bodies/startup.spice
.control
let datasheet_startup = iref_ratio
echo $&datasheet_startup > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
