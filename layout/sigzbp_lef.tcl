# ==============================================================================
# sigzbp_lef.tcl         LEF view of the channel macro, written by Magic
# ==============================================================================

crashbackups stop
drc off
gds read build/gds/sigzbp.gds
load sigzbp

# The kit's technology locks the obstruction layers against painting.
tech unlock *
select top cell

# every top-level label is a pin
port makeall
foreach {pin class use} {
    inp input signal    inn input signal    clk input signal    pd input signal
    hf input signal     outp output signal  outn output signal  smp output signal
    vdd inout power     vss inout ground
} {
    port $pin class $class
    port $pin use $use
}

# met5 is an obstruction over the whole macro
paint obsm5

file mkdir build/lef
lef write build/lef/sigzbp.lef -hide
quit -noprompt
