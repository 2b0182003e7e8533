v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false
value="* bias bench for the CACE datasheet, written by cace/templates/write_templates.py from cace/ota.yaml
.include CACE\{root\}/build/cace/headers/bias_CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/cells.spice
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/bodies/bias.spice
.control
let datasheet_bias_line = iref_line_nav*1e-09
echo $&datasheet_bias_line > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
