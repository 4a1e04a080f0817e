// Model run at one photocurrent: writes the times at which RST falls

`timescale 1ns / 1fs

module model_tb;

    real   photocurrent;
    real   enable_ns;
    real   stop_ns;
    int    range_level;
    string edges_path;
    int    edges;

    logic en = 1'b0;
    logic range;
    logic pulse;
    logic s;

    ormflux_model channel (.photocurrent, .en, .range, .pulse, .s);

    // RST as the channel has it: high while the wake hold lasts and during
    // every reset, so its falling edges start the integrations
    always @(negedge channel.reset)
        if (en)
            $fwrite(edges, "%.9e\n", $realtime * 1e-9);

    initial begin
        if (!$value$plusargs("photocurrent=%f", photocurrent)
                || !$value$plusargs("range=%d", range_level)
                || !$value$plusargs("enable_ns=%f", enable_ns)
                || !$value$plusargs("stop_ns=%f", stop_ns)
                || !$value$plusargs("edges=%s", edges_path))
            $fatal(1, "model_tb: needs +photocurrent +range +enable_ns +stop_ns +edges");
        edges = $fopen(edges_path, "w");
        if (edges == 0)
            $fatal(1, "model_tb: cannot write %s", edges_path);
        range = range_level[0];

        #(enable_ns) en = 1'b1;
        #(stop_ns - enable_ns);
        $fclose(edges);
        $finish;
    end

endmodule
