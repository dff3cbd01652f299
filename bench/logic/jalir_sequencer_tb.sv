// Self-checking testbench: the phase sequencer driving the column's real-number model.
//
// We run the sequencer over several frames with a different photocurrent in
// each, drop run and assert rst_n in the middle of frames, and keep our own
// frame counter beside it. A frame checker compares every output with the
// frame table each cycle, and in every whole frame we check the hand-over
// order, the valid window and the model's COL against the integration law
// worked out here from the model's parameters. Two more sequencers run beside
// it under the same clock, reset and run, each with its own checker: an array
// of 8 columns with 2-cycle slots and a lone column, both with cds mostly high.

`timescale 1ns / 1ps

module jalir_sequencer_tb;

    localparam real CLOCK_PERIOD = 1000.0;   // ns, 1 MHz
    localparam int  FRAME_CYCLES = 1000;
    localparam int  MOST_MESSAGES = 200;
    localparam int  ARRAY_COLUMNS = 8;
    localparam int  ARRAY_SLOT_CYCLES = 2;

    // COL tolerance. The first-cut model lands within 0.04 mV of our law, and
    // a window one cycle short moves COL by 4.3 mV at 1 nA and 6.9 mV at 1.6 nA.
    // 1 mV catches that and leaves room for the model's step and its refits.
    localparam real COL_TOLERANCE = 1.0e-3;  // V

    // stimulus
    logic clk = 1'b0;
    logic rst_n;
    logic run;
    logic array_cds;
    real  iph;

    // default sequencer and the model
    wire pd, ref_phase, az, rst, smp, valid, smpr, rdr, adc_go;
    wire [0:0] sel;
    real col;

    jalir_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .run      (run),
        .cds      (1'b0),
        .pd       (pd),
        .ref_phase(ref_phase),
        .az       (az),
        .rst      (rst),
        .smp      (smp),
        .valid    (valid),
        .smpr     (smpr),
        .rdr      (rdr),
        .sel      (sel),
        .adc_go   (adc_go)
    );

    jalir_model model (
        .pd       (pd),
        .ref_phase(ref_phase),
        .az       (az),
        .rst      (rst),
        .smp      (smp),
        .iph      (iph),
        .col      (col)
    );

    jalir_frame_checker #(.NAME("default")) default_checker (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(1'b0),
        .pd(pd), .ref_phase(ref_phase), .az(az), .rst(rst), .smp(smp), .valid(valid),
        .smpr(smpr), .rdr(rdr), .sel(sel), .adc_go(adc_go)
    );

    // array of 8 columns
    wire array_pd, array_ref, array_az, array_rst, array_smp, array_valid, array_smpr, array_rdr, array_adc_go;
    wire [ARRAY_COLUMNS-1:0] array_sel;

    jalir_sequencer #(
        .N_COLUMNS  (ARRAY_COLUMNS),
        .SLOT_CYCLES(ARRAY_SLOT_CYCLES)
    ) array_sequencer (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(array_cds),
        .pd(array_pd), .ref_phase(array_ref), .az(array_az), .rst(array_rst), .smp(array_smp),
        .valid(array_valid), .smpr(array_smpr), .rdr(array_rdr), .sel(array_sel), .adc_go(array_adc_go)
    );

    jalir_frame_checker #(
        .N_COLUMNS  (ARRAY_COLUMNS),
        .SLOT_CYCLES(ARRAY_SLOT_CYCLES),
        .NAME       ("8 columns")
    ) array_checker (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(array_cds),
        .pd(array_pd), .ref_phase(array_ref), .az(array_az), .rst(array_rst), .smp(array_smp),
        .valid(array_valid), .smpr(array_smpr), .rdr(array_rdr), .sel(array_sel), .adc_go(array_adc_go)
    );

    // a lone column, whose CDS read has a gap before each level
    wire lone_pd, lone_ref, lone_az, lone_rst, lone_smp, lone_valid, lone_smpr, lone_rdr, lone_adc_go;
    wire [0:0] lone_sel;

    jalir_sequencer lone_sequencer (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(array_cds),
        .pd(lone_pd), .ref_phase(lone_ref), .az(lone_az), .rst(lone_rst), .smp(lone_smp),
        .valid(lone_valid), .smpr(lone_smpr), .rdr(lone_rdr), .sel(lone_sel), .adc_go(lone_adc_go)
    );

    jalir_frame_checker #(.NAME("one column")) lone_checker (
        .clk(clk), .rst_n(rst_n), .run(run), .cds(array_cds),
        .pd(lone_pd), .ref_phase(lone_ref), .az(lone_az), .rst(lone_rst), .smp(lone_smp),
        .valid(lone_valid), .smpr(lone_smpr), .rdr(lone_rdr), .sel(lone_sel), .adc_go(lone_adc_go)
    );

    // The clock is offset by 5 ns so that its edges never share a time with
    // the model's 10 ns steps, which would leave the step order to the simulator.
    initial begin
        #5;
        forever #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    // our own frame counter, -1 while powered down
    int frame_cycle = -1;
    int clocks = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frame_cycle = -1;
        else begin
            clocks = clocks + 1;
            if (!run)
                frame_cycle = -1;
            else if (frame_cycle < 0 || frame_cycle == FRAME_CYCLES - 1)
                frame_cycle = 0;
            else
                frame_cycle = frame_cycle + 1;
        end
    end

    // bookkeeping
    int errors = 0;
    int checks = 0;
    int whole_frames = 0;
    int col_frames = 0;

    task automatic check(input bit ok, input string message);
        checks = checks + 1;
        if (!ok) begin
            errors = errors + 1;
            if (errors <= MOST_MESSAGES)
                $display("FAIL at %0.3f us, clock %0d, frame cycle %0d: %s",
                         $realtime / 1000.0, clocks, frame_cycle, message);
            if (errors == MOST_MESSAGES)
                $display("further failures are counted but not printed");
        end
    endtask

    // expected COL from the model's parameters
    localparam int SETTLE_FIRST    = 42;   // REF falls
    localparam int INTEGRATE_FIRST = 340;  // RST falls
    localparam int INTEGRATE_END   = 420;  // SMP falls

    // The loop's balance I_ph = i + v_in / R0 with v_in = -d + s ln(i / 1 pA),
    // solved by Newton on ln i. The default model has no charge on G.
    function automatic real steady_current(input real photo);
        real slope, log_i, current, balance, change;
        slope = model.IN_SLOPE / model.R0;
        log_i = $ln(photo > 1e-15 ? photo : 1e-15);
        repeat (100) begin
            current = $exp(log_i);
            balance = photo - current - slope * (log_i - $ln(1e-12)) + model.STORED_OFFSET / model.R0;
            change = balance / (current + slope);
            if (change > 2.0) change = 2.0;
            if (change < -2.0) change = -2.0;
            log_i = log_i + change;
            if (log_i < -80.0) log_i = -80.0;
        end
        return $exp(log_i);
    endfunction

    // Charge on C_int at the moment HOLD last followed VINT. Once REF opens the
    // current falls as i_ss / (1 - exp(-t / tau)) with tau = C_settle n V_T / i_ss,
    // so the window carries i_ss times its length plus the tail
    // C_settle n V_T ln((1 - exp(-t2 / tau)) / (1 - exp(-t1 / tau))).
    // HOLD lags a ramp by HOLD_TAU, which shortens the window by as much.
    function automatic real integrated_charge(input real photo);
        real current, settle_charge, tau, start, stop, tail;
        current = steady_current(photo);
        settle_charge = model.C_SETTLE * model.N_VT;
        start = (INTEGRATE_FIRST - SETTLE_FIRST) * CLOCK_PERIOD * 1e-9;
        stop  = (INTEGRATE_END - SETTLE_FIRST) * CLOCK_PERIOD * 1e-9 - model.HOLD_TAU;
        tau = settle_charge / current;
        if (start / tau < 1e-6)
            tail = settle_charge * $ln(stop / start);
        else
            tail = settle_charge * $ln((1.0 - $exp(-stop / tau)) / (1.0 - $exp(-start / tau)));
        return current * (stop - start) + tail;
    endfunction

    function automatic real expected_col(input real photo);
        real v_int, hold;
        v_int = model.V_RST + model.V_PEDESTAL + integrated_charge(photo) / model.C_INT;
        hold = model.SF1_OFFSET + model.SF1_GAIN * v_int + model.HOLD_STEP;
        return model.SF2_OFFSET + model.SF2_GAIN * hold;
    endfunction

    // per-frame checks, a quarter period after each clock edge
    logic [5:0] last_seen = 6'b110100;
    int  az_fall, rst_rise, ref_fall;
    int  valid_first, valid_cycles;
    real frame_photo, wanted_col, worst_col_error;

    always @(posedge clk) begin
        logic [5:0] seen;

        #(CLOCK_PERIOD / 4);
        seen = {pd, ref_phase, az, rst, smp, valid};

        // hand-over edges, as first seen after auto-zero starts
        if (frame_cycle == 0) begin
            az_fall = -1;
            rst_rise = -1;
            ref_fall = -1;
            valid_first = -1;
            valid_cycles = 0;
        end

        if (frame_cycle > 30 && frame_cycle < INTEGRATE_FIRST) begin
            if (last_seen[3] === 1'b1 && seen[3] === 1'b0 && az_fall < 0) az_fall = frame_cycle;
            if (last_seen[2] === 1'b0 && seen[2] === 1'b1 && rst_rise < 0) rst_rise = frame_cycle;
            if (last_seen[4] === 1'b1 && seen[4] === 1'b0 && ref_fall < 0) ref_fall = frame_cycle;
        end

        if (frame_cycle == INTEGRATE_FIRST) begin
            check(az_fall >= 0 && rst_rise >= 0 && ref_fall >= 0,
                  $sformatf("hand-over edges missing: AZ fell at %0d, RST rose at %0d, REF fell at %0d",
                            az_fall, rst_rise, ref_fall));
            check(az_fall < rst_rise,
                  $sformatf("RST rose at %0d, not after AZ fell at %0d", rst_rise, az_fall));
            check(rst_rise < ref_fall,
                  $sformatf("REF fell at %0d, not after RST rose at %0d", ref_fall, rst_rise));
        end

        // valid window
        if (frame_cycle >= 0 && seen[0] === 1'b1) begin
            valid_cycles = valid_cycles + 1;
            if (valid_first < 0) valid_first = frame_cycle;
        end

        if (frame_cycle == INTEGRATE_END + 10) begin
            check(valid_first == INTEGRATE_END && valid_cycles == 10,
                  $sformatf("valid was high for %0d cycles from %0d, the table has 10 from 420",
                            valid_cycles, valid_first));
            whole_frames = whole_frames + 1;
        end

        // COL while valid
        if (frame_cycle == SETTLE_FIRST) begin
            frame_photo = iph;
            wanted_col = expected_col(iph);
            worst_col_error = 0.0;
        end

        if (frame_cycle >= INTEGRATE_END && frame_cycle < INTEGRATE_END + 10) begin
            check(iph == frame_photo, "the photocurrent changed during the frame");
            check(col - wanted_col <= COL_TOLERANCE && wanted_col - col <= COL_TOLERANCE,
                  $sformatf("COL is %0.4f V at %0.0f pA, the law gives %0.4f V",
                            col, frame_photo * 1e12, wanted_col));
            if (col - wanted_col > worst_col_error) worst_col_error = col - wanted_col;
            if (wanted_col - col > worst_col_error) worst_col_error = wanted_col - col;
            if (frame_cycle == INTEGRATE_END + 9) begin
                $display("frame at %0.0f pA: COL %0.4f V, law %0.4f V, worst difference %0.3f mV",
                         frame_photo * 1e12, col, wanted_col, worst_col_error * 1e3);
                col_frames = col_frames + 1;
            end
        end

        last_seen = seen;
    end

    // stimulus, changed on the falling clock edge
    task automatic wait_clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic wait_for_cycle(input int cycle);
        int waited;
        waited = 0;
        do begin
            @(negedge clk);
            waited = waited + 1;
        end while (frame_cycle != cycle && waited < 2 * FRAME_CYCLES);
        if (frame_cycle != cycle) begin
            $display("stimulus never reached frame cycle %0d", cycle);
            $fatal(1, "stimulus lost");
        end
    endtask

    localparam int PHOTO_COUNT = 5;
    real photo[PHOTO_COUNT];

    initial begin
        photo[0] = 0.0;
        photo[1] = 20e-12;
        photo[2] = 200e-12;
        photo[3] = 1e-9;
        photo[4] = 1.6e-9;

        // reset, then idle with run low
        rst_n = 1'b0;
        run = 1'b0;
        array_cds = 1'b1;
        iph = photo[0];
        wait_clocks(5);
        rst_n = 1'b1;
        wait_clocks(20);

        // one frame at each photocurrent, back to back
        run = 1'b1;
        for (int index = 1; index < PHOTO_COUNT; index++) begin
            wait_for_cycle(500);
            iph = photo[index];
            if (index == 2) array_cds = 1'b0;
            if (index == 3) array_cds = 1'b1;
        end

        // cds low for part of a frame, which must keep the mode it started with
        wait_for_cycle(300);
        array_cds = 1'b0;
        wait_for_cycle(445);
        array_cds = 1'b1;
        wait_for_cycle(500);
        iph = 1e-9;

        // run low mid-frame, then a fresh frame
        wait_for_cycle(200);
        run = 1'b0;
        wait_clocks(37);
        run = 1'b1;
        wait_for_cycle(600);

        // reset in the hand-over, run still high, then a fresh frame
        iph = 200e-12;
        wait_for_cycle(999);
        wait_for_cycle(41);
        rst_n = 1'b0;
        wait_clocks(3);
        rst_n = 1'b1;

        // run low in the read phase
        wait_for_cycle(425);
        run = 1'b0;
        wait_clocks(10);

        // reset while run is low, then a one-cycle run pulse
        rst_n = 1'b0;
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(3);
        iph = 1.6e-9;
        run = 1'b1;
        wait_clocks(1);
        run = 1'b0;
        wait_clocks(4);

        // a whole frame from power-down, run dropped at its last cycle for one cycle
        run = 1'b1;
        wait_for_cycle(999);
        run = 1'b0;
        wait_clocks(1);
        iph = 20e-12;
        run = 1'b1;
        wait_for_cycle(700);
        run = 1'b0;
        wait_clocks(5);

        check(whole_frames == 8, $sformatf("%0d whole frames ran, the stimulus makes 8", whole_frames));
        check(col_frames == 8, $sformatf("COL was checked in %0d frames, the stimulus makes 8", col_frames));
        check(default_checker.whole_frames == 8 && array_checker.whole_frames == 8 && lone_checker.whole_frames == 8,
              "a checker saw other than the 8 whole frames that the stimulus makes");
        check(array_checker.cds_frames == 7 && lone_checker.cds_frames == 7,
              "the array and the lone column did not read 7 whole frames with CDS");
        $display("default: %0d whole frames; 8 columns: %0d whole frames, %0d with CDS; one column: %0d whole frames, %0d with CDS",
                 default_checker.whole_frames, array_checker.whole_frames, array_checker.cds_frames,
                 lone_checker.whole_frames, lone_checker.cds_frames);

        $display("errors = %0d", errors + default_checker.errors + array_checker.errors + lone_checker.errors);
        $display("checks = %0d", checks + default_checker.checks + array_checker.checks + lone_checker.checks);
        $finish;
    end

endmodule
