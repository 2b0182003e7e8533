* vref above the supply, every other node within the rails
* Every main node is held by a source through 1 kOhm, since KLU refuses a nodeset on a node
* that a source drives alone, and 10 kOhm loads vdd. Written by stand_ins.py.
.subckt ota vdd vss inp inn out
vpb pb_source vss 1.04
rpb pb_source pb 1k
vpc pc_source vss 0.81
rpc pc_source pc 1k
vn1 n1_source vss 0.45
rn1 n1_source n1 1k
vtail tail_source vss 1.08
rtail tail_source tail 1k
vd1 d1_source vss 0.54
rd1 d1_source d1 1k
vv1 v1_source vss 0.51
rv1 v1_source v1 1k
vnc nc_source vss 0.51
rnc nc_source nc 1k
vg9 g9_source vss 1.1
rg9 g9_source g9 1k
vpr pr_source vss 1.59
rpr pr_source pr 1k
vtailc tailc_source vss 1.58
rtailc tailc_source tailc 1k
voutc outc_source vss 1.58
routc outc_source outc 1k
vnr nr_source vss 0.048
rnr nr_source nr 1k
vnm nm_source vss 0.03
rnm nm_source nm 1k
.ends ota
.subckt bandgap vdd vss vref
rload vdd vss 10k
vvref vref_source vss 2.5
rvref vref_source vref 1k
vpg pg_source vss 0.79
rpg pg_source pg 1k
vna na_source vss 0.63
rna na_source na 1k
vnb nb_source vss 0.63
rnb nb_source nb 1k
vne ne_source vss 0.58
rne ne_source ne 1k
vta ta_source vss 0.31
rta ta_source ta 1k
vtb tb_source vss 0.31
rtb tb_source tb 1k
vda da_source vss 1.16
rda da_source da 1k
vdb db_source vss 1.16
rdb db_source db 1k
vst st_source vss 0
rst st_source st 1k
xota vdd vss tb ta pg ota
.ends bandgap
