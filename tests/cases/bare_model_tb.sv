// ----------------------------------------------------------------------
// bare_model_tb.sv  the BUNTA model instantiated without parameters
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module bare_model_tb;

    real inp, inn;
    real outp, outn;

    bunta dut (.inp(inp), .inn(inn), .outp(outp), .outn(outn));

    initial begin
        inp = 0.0;
        inn = 0.0;
        #(100000);
        $display("outp = %g", outp);
        $display("outn = %g", outn);
        $finish;
    end

endmodule
