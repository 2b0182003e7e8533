v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=bench only_toplevel=false
value="* loop bench for the CACE datasheet, written by cace/templates/write_templates.py from cace/ota.yaml
.include CACE\{root\}/build/cace/headers/loop_CACE\{corner\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/cells.spice
.include CACE\{root\}/build/cace/CACE\{netlist_source\}/bodies/loop.spice
.control
let datasheet_gain = gain_db
let datasheet_ugf = ugf_khz*1000
let datasheet_phase_margin = pm_deg
echo $&datasheet_gain $&datasheet_ugf $&datasheet_phase_margin > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
