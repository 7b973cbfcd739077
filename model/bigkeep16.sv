// bigkeep16 timed model

`timescale 1ns / 1ps

module bigkeep16 (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    // block figures
    // The defaults are the typical corner (tt, 1.8 V, 25 C), from the model
    // bench run as "signoff sim signoff/bigkeep16.toml model --corner tt": the
    // read path and the supply figures at commit 7284723, the input latches,
    // sleep entry and inhibit at commit 993276d, the sleep current and the wake
    // charge at commit 71abf12. A characterisation run replaces them through
    // +bigkeep16_params=FILE, one "name value" line a figure. The offset sigma
    // is stated, not characterised by the bench: it is the largest of the CI
    // run of 6e464bb (6.69 mV at fs_hot).
    real vdd_v              = 1.8;
    real temp_c             = 25.0;
    real t_wordline_ns      = 0.6015;
    real t_replica_ns       = 0.7121;
    real t_kill_ns          = 0.2991;
    real t_isolate_ns       = 0.8545;
    real t_sense_ns         = 0.9618;
    real i_cell_ua          = 123.7;
    real c_bitline_ff       = 20.23;
    real latch_floor_v      = 0.9552;
    real amp_delay_ns       = 0.1226;
    real amp_tau_ns         = 0.00966;
    real amp_dv_ref_mv      = 100.0;
    real t_output_ns        = 0.2061;
    real offset_sigma_mv    = 6.7;
    real offset_sigmas      = 6.0;
    real t_inhibit_ns       = 21.97;
    real t_entry_ns         = 29.22;
    real setup_ce_ns        = 0.491;
    real hold_ce_ns         = -0.248;
    real setup_we_ns        = 0.399;
    real hold_we_ns         = -0.163;
    real setup_a_ns         = 0.403;
    real hold_a_ns          = -0.163;
    real setup_d_ns         = 0.405;
    real hold_d_ns          = -0.163;
    real i_idle_ua          = 14.50;
    real e_read_pj          = 4.455;
    real e_write_pj         = 4.309;
    real i_sleep_ua         = 0.0001865;
    real sleep_temp_c       = 25.0;
    real sleep_doubling_c   = 27.6;
    real q_wake_pc          = 5.810;

    // load the corner's figures
    initial begin : load
        reg [8*256-1:0] path;
        reg [8*64-1:0]  name;
        real            value;
        integer         file;
        integer         count;

        if ($value$plusargs("bigkeep16_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "bigkeep16: cannot open %0s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count == 2) set_figure(name, value);
                else if (count > 0) $fatal(1, "bigkeep16: unreadable line in %0s", path);
            end
            $fclose(file);
        end
    end

    task automatic set_figure(input reg [8*64-1:0] name, input real value);
        case (name)
            "vdd_v":             vdd_v = value;
            "temp_c":            temp_c = value;
            "t_wordline_ns":     t_wordline_ns = value;
            "t_replica_ns":      t_replica_ns = value;
            "t_kill_ns":         t_kill_ns = value;
            "t_isolate_ns":      t_isolate_ns = value;
            "t_sense_ns":        t_sense_ns = value;
            "i_cell_ua":         i_cell_ua = value;
            "c_bitline_ff":      c_bitline_ff = value;
            "latch_floor_v":     latch_floor_v = value;
            "amp_delay_ns":      amp_delay_ns = value;
            "amp_tau_ns":        amp_tau_ns = value;
            "amp_dv_ref_mv":     amp_dv_ref_mv = value;
            "t_output_ns":       t_output_ns = value;
            "offset_sigma_mv":   offset_sigma_mv = value;
            "offset_sigmas":     offset_sigmas = value;
            "t_inhibit_ns":      t_inhibit_ns = value;
            "t_entry_ns":        t_entry_ns = value;
            "setup_ce_ns":       setup_ce_ns = value;
            "hold_ce_ns":        hold_ce_ns = value;
            "setup_we_ns":       setup_we_ns = value;
            "hold_we_ns":        hold_we_ns = value;
            "setup_a_ns":        setup_a_ns = value;
            "hold_a_ns":         hold_a_ns = value;
            "setup_d_ns":        setup_d_ns = value;
            "hold_d_ns":         hold_d_ns = value;
            "i_idle_ua":         i_idle_ua = value;
            "e_read_pj":         e_read_pj = value;
            "e_write_pj":        e_write_pj = value;
            "i_sleep_ua":        i_sleep_ua = value;
            "sleep_temp_c":      sleep_temp_c = value;
            "sleep_doubling_c":  sleep_doubling_c = value;
            "q_wake_pc":         q_wake_pc = value;
            "bitline_slope_v_per_ns", "t_access_transistor_ns", "t_wake_transistor_ns": ;
            default:             $fatal(1, "bigkeep16: unknown figure %0s", name);
        endcase
    endtask

    // read path
    // The read wordline reaches the full supply, so the cell draws i_cell_ua
    // into the bitline load. The replica detector and the kill path end the
    // wordline, and isolation ends the window earlier if it comes first.
    function automatic real bitline_slope_v_per_ns();
        return i_cell_ua / c_bitline_ff;
    endfunction

    function automatic real wordline_end_ns();
        return t_replica_ns + t_kill_ns;
    endfunction

    function automatic real read_window_ns();
        real window_end;
        window_end = (wordline_end_ns() < t_isolate_ns) ? wordline_end_ns() : t_isolate_ns;
        return window_end - t_wordline_ns;
    endfunction

    // The latch node follows the bitline through the isolation device, which
    // stops passing it near latch_floor_v, so the differential starts at the
    // bitline slope and saturates at the swing down to that floor.
    function automatic real differential_mv();
        real window, swing;
        window = read_window_ns();
        swing = vdd_v - latch_floor_v;
        if (window <= 0.0 || swing <= 0.0) return 0.0;
        return 1000.0 * swing * (1.0 - $exp(-bitline_slope_v_per_ns() * window / swing));
    endfunction

    function automatic real offset_margin_mv();
        return offset_sigmas * offset_sigma_mv;
    endfunction

    // A differential under the margin gives X, so its delay is that of the margin.
    function automatic real access_ns();
        real differential;
        differential = differential_mv();
        if (differential < offset_margin_mv()) differential = offset_margin_mv();
        return t_sense_ns + amp_delay_ns + amp_tau_ns * $ln(amp_dv_ref_mv / differential) + t_output_ns;
    endfunction

    // currents
    // i_sleep_ua holds at sleep_temp_c, and the model bills sleep_ua(temp_c).
    function automatic real sleep_ua(input real temperature_c);
        return i_sleep_ua * 2.0 ** ((temperature_c - sleep_temp_c) / sleep_doubling_c);
    endfunction

    function automatic real supply_ua(input real reads_per_ns, input real writes_per_ns);
        return i_idle_ua + 1000.0 * (e_read_pj * reads_per_ns + e_write_pj * writes_per_ns) / vdd_v;
    endfunction

    // input history
    // Each input keeps the time of its last two changes and its value before
    // the last one, so a latch that closes before a change at the edge
    // (negative hold) takes the value before it.
    real         ce_changed = -1.0e9, ce_changed_before = -1.0e9;
    real         we_changed = -1.0e9, we_changed_before = -1.0e9;
    real         a_changed = -1.0e9, a_changed_before = -1.0e9;
    real         d_changed = -1.0e9, d_changed_before = -1.0e9;
    logic        ce_last = 1'bx, ce_before = 1'bx;
    logic        we_last = 1'bx, we_before = 1'bx;
    logic [3:0]  a_last = 'x, a_before = 'x;
    logic [15:0] d_last = 'x, d_before = 'x;

    always @(CE) begin
        ce_changed_before = ce_changed;
        ce_changed = $realtime;
        ce_before = ce_last;
        ce_last = CE;
    end

    always @(WE) begin
        we_changed_before = we_changed;
        we_changed = $realtime;
        we_before = we_last;
        we_last = WE;
    end

    always @(A) begin
        a_changed_before = a_changed;
        a_changed = $realtime;
        a_before = a_last;
        a_last = A;
    end

    always @(D) begin
        d_changed_before = d_changed;
        d_changed = $realtime;
        d_before = d_last;
        d_last = D;
    end

    // Returns {violation, value} for an input whose stable window is
    // [edge - setup, edge + hold].
    function automatic logic [16:0] capture(
        input logic [15:0] now_value, before_value,
        input real changed, changed_before, setup, hold, edge_time
    );
        if (changed > edge_time + hold)
            return {changed_before > edge_time - setup, before_value};
        return {changed > edge_time - setup, now_value};
    endfunction

    // sleep state
    localparam real NEVER = 1.0e15;
    logic [15:0] memory [0:15];
    real         sleep_fell = -1.0e9;
    real         cut_at = NEVER;
    real         charge_pc = 0.0;
    real         charge_at = 0.0;

    initial begin
        for (int word = 0; word < 16; word++) memory[word] = 'x;
        Q = '0;
    end

    // Supply charge to now: the charge billed at the last event, then the idle
    // current until the periphery is cut and the sleep current after it.
    function automatic real supply_charge_pc();
        real now, cut;
        now = $realtime;
        cut = cut_at < charge_at ? charge_at : (cut_at > now ? now : cut_at);
        return charge_pc + (i_idle_ua * (cut - charge_at) + sleep_ua(temp_c) * (now - cut)) * 1.0e-3;
    endfunction

    task automatic account(input real extra_pc);
        charge_pc = supply_charge_pc() + extra_pc;
        charge_at = $realtime;
    endtask

    // A SLEEP that is high at 0 ns is a power-up asleep, in which the periphery never turns on.
    always @(posedge SLEEP) begin
        account(0.0);
        cut_at = $realtime == 0.0 ? 0.0 : $realtime + t_entry_ns;
        #(t_entry_ns);
        if (SLEEP) Q = '0;
    end

    // A wake after the cut recharges VDDP and the bitlines, billed whole at the release.
    always @(negedge SLEEP) begin
        account(0.0);
        if ($realtime >= cut_at) account(q_wake_pc);
        cut_at = NEVER;
        sleep_fell = $realtime;
    end

    // The inhibit blocks CE at its latch input, so an edge takes an access
    // only once the inhibit has ended a CE set-up time before it.
    function automatic logic inhibited(input real edge_time);
        return SLEEP === 1'b1 || SLEEP === 1'bx || edge_time < sleep_fell + t_inhibit_ns + setup_ce_ns;
    endfunction

    // accesses
    always @(posedge CLK) begin : access
        real         edge_time;
        logic [16:0] ce_taken, we_taken, a_taken, d_taken;
        logic        ce, we, violation;
        logic [3:0]  address;
        logic [15:0] data;

        edge_time = $realtime;
        ce_taken = capture({15'b0, CE}, {15'b0, ce_before}, ce_changed, ce_changed_before, setup_ce_ns, hold_ce_ns, edge_time);
        we_taken = capture({15'b0, WE}, {15'b0, we_before}, we_changed, we_changed_before, setup_we_ns, hold_we_ns, edge_time);
        a_taken = capture({12'b0, A}, {12'b0, a_before}, a_changed, a_changed_before, setup_a_ns, hold_a_ns, edge_time);
        d_taken = capture(D, d_before, d_changed, d_changed_before, setup_d_ns, hold_d_ns, edge_time);

        ce = ce_taken[16] ? 1'bx : ce_taken[0];
        we = we_taken[16] ? 1'bx : we_taken[0];
        address = a_taken[16] ? 4'bx : a_taken[3:0];
        data = d_taken[16] ? 16'bx : d_taken[15:0];
        violation = ce_taken[16] | we_taken[16] | a_taken[16] | d_taken[16];
        if (violation)
            $display("%t bigkeep16: set-up or hold violated at this edge", $realtime);

        if (ce !== 1'b0) begin
            if (inhibited(edge_time)) begin
                // dropped: an early read returns X, an early write is lost
                if (we !== 1'b1) Q <= #(access_ns()) 'x;
            end else if (we === 1'b0) begin
                account(e_read_pj / vdd_v);
                if (ce !== 1'b1 || $isunknown(address) || differential_mv() < offset_margin_mv())
                    Q <= #(access_ns()) 'x;
                else
                    Q <= #(access_ns()) memory[address];
            end else begin
                account(e_write_pj / vdd_v);
                if (we !== 1'b1 || ce !== 1'b1)
                    Q <= #(access_ns()) 'x;
                if ($isunknown(address)) begin
                    for (int word = 0; word < 16; word++) memory[word] = 'x;
                end else begin
                    memory[address] = (we === 1'b1 && ce === 1'b1) ? data : 'x;
                end
            end
        end
    end

endmodule
