# Synthesis of mapli_logic to sg13g2 standard cells

# Yosys commands are called through "yosys CMD" where a name clashes with
# Tcl (rename); the rest are imported.
yosys -import

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set libdir  "$::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
# the typical library (1.20 V, 25 C)
set liberty "$libdir/sg13g2_stdcell_typ_1p20V_25C.lib"
if {![file readable $liberty]} {
    error "standard-cell Liberty not found: $liberty"
}
set out build/logic
file mkdir $out

# Cells that are not plain logic, or that this design must not use: signal
# holder, antenna diode, fill and decap, delay gates, clock gates, latches,
# scan and set/reset flops, tri-state drivers.
set dont_use {
    sg13g2_sighold sg13g2_antennanp
    sg13g2_decap_4 sg13g2_decap_8
    sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
    sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
    sg13g2_lgcp_1 sg13g2_slgcp_1
    sg13g2_dlhq_1 sg13g2_dlhr_1 sg13g2_dlhrq_1 sg13g2_dllr_1 sg13g2_dllrq_1
    sg13g2_sdfbbp_1 sg13g2_sdfrbpq_1 sg13g2_sdfrbpq_2 sg13g2_sdfrbp_1 sg13g2_sdfrbp_2
    sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8
    sg13g2_einvn_2 sg13g2_einvn_4 sg13g2_einvn_8
}
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

read_liberty -lib $liberty
# --keep-hierarchy: without it slang inlines the decoder into mapli_logic.
read_slang --keep-hierarchy rtl/mapli_decoder.sv rtl/mapli_logic.sv
hierarchy -check -top mapli_logic

# slang names the decoder's body after its instance (mapli_decoder$...):
# give it back its own name, and keep it a module through every pass.
tee -q -o $out/modules.txt ls
set fh [open $out/modules.txt]
set listing [read $fh]
close $fh
set decoder {}
foreach word [regexp -all -inline {\S+} $listing] {
    set name [string trimleft $word \\]
    if {[string match {mapli_decoder*} $name]} { lappend decoder $name }
}
if {[llength $decoder] != 1} {
    error "expected one mapli_decoder module after elaboration, found: $decoder"
}
set decoder [lindex $decoder 0]
if {$decoder ne "mapli_decoder"} {
    chtype -map $decoder mapli_decoder
    yosys rename $decoder mapli_decoder
}
# the decoder stays a module of its own, so that benches can drive it alone
setattr -mod -set keep_hierarchy 1 mapli_decoder

synth -top mapli_logic
dfflibmap -liberty $liberty {*}$du_args
abc -liberty $liberty {*}$du_args
opt_clean -purge
# Constants, if any, come from tie cells, never from the supply nets.
setundef -zero
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge
check -assert
hierarchy -check -top mapli_logic

tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/mapli_logic.v
# A wire joined to another gets a real buffer cell, never an alias.
write_blif -impltf -buf sg13g2_buf_1 A X $out/mapli_logic.blif
