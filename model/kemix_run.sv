// Free-running model: +model_params=FILE, +model_out=FILE, +samples=N; hold and the
// force lines stay low unless +hold and +force=BITS are given.

`timescale 1ns / 1ps

module kemix_run;

    logic clk = 1'b0;
    logic hold = 1'b0;
    logic [7:0] force_sw = 8'h00;
    real out_pi, out_pq, out_si, out_sq;
    int samples, fd;
    string out_path;

    kemix_model model (.*);

    initial begin
        if (!$value$plusargs("model_out=%s", out_path)) $fatal(1, "kemix_run: no +model_out=FILE");
        if (!$value$plusargs("samples=%d", samples) || samples <= 0)
            $fatal(1, "kemix_run: no +samples=N");
        if ($test$plusargs("hold")) hold = 1'b1;
        void'($value$plusargs("force=%b", force_sw));
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "kemix_run: cannot write %s", out_path);
        repeat (samples) begin
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $fdisplay(fd, "%.9e %.9e %.9e %.9e", out_pi, out_pq, out_si, out_sq);
        end
        $fclose(fd);
        $finish;
    end

endmodule
