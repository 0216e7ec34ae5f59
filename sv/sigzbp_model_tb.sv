// ==============================================================================
// sigzbp_model_tb.sv     drives the channel model from a stimulus file
// ==============================================================================

// Each stimulus line holds the differential input at the end of phase 2 and
// at the end of phase 1 of one clock period. Each record line holds V1 and
// the output at the end of phase 1, where the ADC samples.

`timescale 1ns / 1ps

module sigzbp_model_tb #(
    parameter real C1    = 0.0,
    parameter real C2    = 0.0,
    parameter real K2    = 0.0,
    parameter real K3    = 0.0,
    parameter real K46   = 0.0,
    parameter real K6    = 0.0,
    parameter real K5    = 0.0,
    parameter real CS1   = 0.0,
    parameter real CS2   = 0.0,
    parameter real CO1   = 0.0,
    parameter real CO2   = 0.0,
    parameter real CADC  = 0.0,
    parameter real GAIN  = 0.0,
    parameter real SWING = 0.0,
    parameter real GM    = 0.0,
    parameter real ISLEW = 0.0,
    parameter real TSET  = 0.0
);

    logic pd = 1'b1;
    logic p1 = 1'b0;
    logic p2 = 1'b0;
    real  vin = 0.0;
    real  v1, vout;

    sigzbp_model #(
        .C1(C1), .C2(C2), .K2(K2), .K3(K3), .K46(K46), .K6(K6), .K5(K5),
        .CS1(CS1), .CS2(CS2), .CO1(CO1), .CO2(CO2), .CADC(CADC),
        .GAIN(GAIN), .SWING(SWING), .GM(GM), .ISLEW(ISLEW), .TSET(TSET)
    ) dut (
        .pd(pd), .p1(p1), .p2(p2), .vin(vin), .v1(v1), .vout(vout)
    );

    // ------------------------------------------------------------------ run

    string stimulus_name, record_name;
    int    stimulus, record, count;
    real   phase2_in, phase1_in;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("record=%s", record_name))
            $fatal(1, "give +stimulus=FILE and +record=FILE");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_name);
        record = $fopen(record_name, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_name);

        #100 pd = 1'b0;
        while ($fscanf(stimulus, "%f %f", phase2_in, phase1_in) == 2) begin
            // the input moves only between the edges, so no edge races it
            vin = phase2_in;
            #10  p2 = 1'b1;
            #985 p2 = 1'b0;
            #5   vin = phase1_in;
            #5   p1 = 1'b1;
            #985 p1 = 1'b0;
            #5   $fwrite(record, "%.12e %.12e\n", v1, vout);
            #5;
            count++;
        end
        if (!$feof(stimulus)) $fatal(1, "%s: line %0d is not two numbers", stimulus_name, count + 1);
        $fclose(record);
        $finish;
    end

endmodule
