# Yosys (yosys -c): rtl/ctrl_logic.sv onto the kit cells named in LOGIC_CELLS
yosys -import

set liberty $::env(LOGIC_LIBERTY)
set allowed $::env(LOGIC_CELLS)
set out $::env(LOGIC_OUT)

# every other cell of the Liberty is kept out of ABC's reach
set channel [open $liberty r]
set text [read $channel]
close $channel
set banned {}
foreach {match name} [regexp -all -inline {\n\s*cell\s*\(\s*"?(\w+)"?\s*\)} $text] {
    if {$name ni $allowed} {
        lappend banned -dont_use $name
    }
}

read_liberty -lib $liberty
read_slang rtl/ctrl_logic.sv
hierarchy -check -top ctrl_logic
if {[info exists ::env(LOGIC_KEEP)] && $::env(LOGIC_KEEP) ne {}} {
    setattr -set keep 1 {*}[lmap wire $::env(LOGIC_KEEP) {string cat w: $wire}]
}
synth -top ctrl_logic -flatten
abc -liberty $liberty {*}$banned
opt_clean -purge

# a port wired straight to another gets a buffer, since a subcircuit cannot join two ports
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $liberty
write_json $out.json
write_verilog -noattr $out.v
