// Real-number model of one ormflux channel.
//
// PD falls from its start level at (I_ph + I_leak) / C_int until it has
// covered the gap plus or minus the comparator's offset, with the sign
// following S. The comparator fires after its delay at that ramp slope, S
// toggles, and PULSE stays high for the reset time, which runs from the
// comparator's output to the end of RST (the latch's set delay and the reset
// width). Every figure comes from the block runs of one corner,
// read at time zero from the file named by +model_parameters=PATH.

`timescale 1ns / 1fs

module ormflux_model (
    input  real  photocurrent,
    input  logic en,
    input  logic range,
    output logic pulse,
    output logic s
);

    // Parameters of the corner (SI units; index 0 low range, 1 high range)
    real vdd;
    real v_gap;
    real v_os;
    real c_int [2];
    real v_start [2];
    real t_lag [2];
    real i_leak [2];
    real slope [3];
    real t_comp [3];
    real t_rst;
    real t_wake;
    real i_active;
    real i_sleep;

    string parameter_path;

    initial begin
        if (!$value$plusargs("model_parameters=%s", parameter_path))
            $fatal(1, "ormflux_model: no +model_parameters=PATH");
        read_parameters(parameter_path);
    end

    // Parameter file: one "name value" a line, # for comments
    localparam int COUNT = 21;

    function automatic string parameter_name(input int index);
        case (index)
             0: return "vdd";
             1: return "v_gap";
             2: return "v_os";
             3: return "c_int_low";
             4: return "c_int_high";
             5: return "v_start_low";
             6: return "v_start_high";
             7: return "t_lag_low";
             8: return "t_lag_high";
             9: return "i_leak_low";
            10: return "i_leak_high";
            11: return "slope_1";
            12: return "slope_2";
            13: return "slope_3";
            14: return "t_comp_1";
            15: return "t_comp_2";
            16: return "t_comp_3";
            17: return "t_rst";
            18: return "t_wake";
            19: return "i_active";
            20: return "i_sleep";
            default: return "";
        endcase
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    index;
        string line;
        string name;
        real   value;
        real   values [COUNT];
        bit    found [COUNT];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ormflux_model: cannot read %s", path);

        while ($fgets(line, file) != 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "ormflux_model: %s: unreadable line: %s", path, line);
            index = -1;
            for (int i = 0; i < COUNT; i++)
                if (name == parameter_name(i))
                    index = i;
            if (index < 0)
                $fatal(1, "ormflux_model: %s: unknown parameter %s", path, name);
            values[index] = value;
            found[index] = 1'b1;
        end
        $fclose(file);

        for (int i = 0; i < COUNT; i++)
            if (!found[i])
                $fatal(1, "ormflux_model: %s: no %s", path, parameter_name(i));

        vdd = values[0];
        v_gap = values[1];
        v_os = values[2];
        c_int[0] = values[3];
        c_int[1] = values[4];
        v_start[0] = values[5];
        v_start[1] = values[6];
        t_lag[0] = values[7];
        t_lag[1] = values[8];
        i_leak[0] = values[9];
        i_leak[1] = values[10];
        slope[0] = values[11];
        slope[1] = values[12];
        slope[2] = values[13];
        t_comp[0] = values[14];
        t_comp[1] = values[15];
        t_comp[2] = values[16];
        t_rst = values[17];
        t_wake = values[18];
        i_active = values[19];
        i_sleep = values[20];

        if (!(slope[0] > 0.0 && slope[0] < slope[1] && slope[1] < slope[2]))
            $fatal(1, "ormflux_model: %s: slopes must be positive and rising", path);
        if (c_int[0] <= 0.0 || c_int[1] <= 0.0 || t_rst <= 0.0 || v_gap <= 0.0)
            $fatal(1, "ormflux_model: %s: capacitance, gap and reset width must be positive", path);
    endtask

    // Comparator delay at a ramp slope (V/s), straight between the measured
    // slopes on a log scale and held at the end values outside them
    function automatic real comparator_delay(input real ramp);
        real position;
        if (ramp <= slope[0])
            return t_comp[0];
        if (ramp >= slope[2])
            return t_comp[2];
        for (int i = 0; i < 2; i++)
            if (ramp <= slope[i + 1]) begin
                position = $ln(ramp / slope[i]) / $ln(slope[i + 1] / slope[i]);
                return t_comp[i] + position * (t_comp[i + 1] - t_comp[i]);
            end
        return t_comp[2];
    endfunction

    // Channel
    //
    // One pass of the loop is one period. A change of photocurrent during a
    // ramp takes effect from that moment, and EN falling ends the pass at
    // once. reset follows the channel's RST: high in power-down, through the
    // wake hold and during every reset.
    localparam real NS = 1e9;

    real  drop;
    real  ramp;
    real  started;
    real  fixed;
    int   index;
    logic reset;
    logic sleeping;

    initial begin
        pulse = 1'b0;
        s = 1'b0;
        reset = 1'b1;
        sleeping = 1'b1;
    end

    always @(negedge en) begin
        disable channel;
        pulse = 1'b0;
        s = 1'b0;
        reset = 1'b1;
        sleeping = 1'b1;
    end

    always @(posedge en) begin : channel
        sleeping = 1'b0;
        index = range ? 1 : 0;
        #(t_wake * NS);
        reset = 1'b0;

        forever begin
            drop = v_gap + v_start[index] + (s ? v_os : -v_os);
            // A remainder shorter than the time precision ends the ramp, so
            // rounding can never leave a wait of zero that repeats forever.
            while (drop > 0.0) begin
                ramp = (photocurrent + i_leak[index]) / c_int[index];
                started = $realtime;
                if (ramp > 0.0 && drop / ramp < 1e-14)
                    drop = 0.0;
                else begin
                    if (ramp <= 0.0)
                        @(photocurrent);
                    else
                        fork
                            #(drop / ramp * NS);
                            @(photocurrent);
                        join_any
                    disable fork;
                    if (ramp > 0.0)
                        drop = drop - ramp * ($realtime - started) / NS;
                end
            end

            fixed = comparator_delay(ramp) + t_lag[index];
            #((fixed > 0.0 ? fixed : 0.0) * NS);
            reset = 1'b1;
            pulse = 1'b1;
            s = !s;
            #(t_rst * NS);
            reset = 1'b0;
            pulse = 1'b0;
        end
    end

    // Supply current less the photocurrent: the active figure while EN is
    // high, the sleep figure while it is low
    function automatic real supply_current();
        return sleeping ? i_sleep : i_active;
    endfunction

endmodule
