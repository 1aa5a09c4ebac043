// Sequencer reset test
`timescale 1ns/1ps

module seq_reset;

    localparam logic [1:0] GROUP_OFFSET = 2'b00;
    localparam logic [1:0] GROUP_DELTA  = 2'b10;

    localparam int AT_CMP = 0;
    localparam int AT_CLK = 1;

    localparam int FRAMES_AFTER = 3;
    localparam int WAIT_CLOCKS  = 2000;
    localparam int MAX_NOTES    = 20;
    localparam realtime SETTLE  = 2ns;
    localparam realtime LIMIT   = 20ms;

    // rst_n idles high from power-up, so the registers start unknown
    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       oe = 1'b0;
    logic       zero_test = 1'b0;
    logic       dem = 1'b0;
    logic       cmp = 1'b0;
    logic       ph, chop, chop1, park, rst_int, tout, frame;
    logic [1:0] grp;
    logic [8:0] sel;

    tsense_seq dut (.*);

    // Watch every output bit
    localparam int WIDTH = 18;
    wire [WIDTH-1:0] outputs = {ph, chop, chop1, grp, park, sel, rst_int, tout, frame};

    function automatic string bit_name(input int index);
        if (index == 17) return "ph";
        if (index == 16) return "chop";
        if (index == 15) return "chop1";
        if (index >= 13) return $sformatf("grp[%0d]", index - 13);
        if (index == 12) return "park";
        if (index >= 3)  return $sformatf("sel[%0d]", index - 3);
        if (index == 2)  return "rst_int";
        if (index == 1)  return "tout";
        return "frame";
    endfunction

    // Supervisor clock, rising on every whole microsecond
    always #500ns clk = ~clk;

    // Event clock
    // The pattern repeats every 44.15 us, so each round moves the cmp edges 150 ns
    // against clk, and the first round puts three rising edges right on a clk edge.
    // Every level lasts at least 3.15 us, near the circuit's shortest half-period.
    localparam int STEPS = 6;

    function automatic realtime high_time(input int step);
        case (step)
            0: return 3600ns;
            1: return 4150ns;
            2: return 3250ns;
            3: return 4600ns;
            4: return 3500ns;
            default: return 3150ns;
        endcase
    endfunction

    function automatic realtime low_time(input int step);
        case (step)
            0: return 3400ns;
            1: return 3300ns;
            2: return 4000ns;
            3: return 3700ns;
            4: return 3250ns;
            default: return 4250ns;
        endcase
    endfunction

    initial begin
        #3000ns;
        forever
            for (int step = 0; step < STEPS; step++) begin
                cmp = 1'b1;
                #(high_time(step));
                cmp = 1'b0;
                #(low_time(step));
            end
    end

    // Edge times for the phase report
    realtime last_clk = 0, last_cmp = 0;

    always @(posedge clk) last_clk = $realtime;
    always @(posedge cmp) last_cmp = $realtime;

    // Count unknown output bits
    // Checking starts once the first rst_n fall has had SETTLE to pass: rst_n clears
    // reset_meta and reset_sync at once, and they clear the clk-domain registers,
    // hold and through hold the event register in the same time step, so no output
    // may be unknown from then on. SETTLE allows for gate delays in a netlist.
    bit checking = 1'b0;
    int checks = 0;
    int unknown = 0;
    int notes = 0;

    task automatic check(input string where);
        if (!checking) return;
        checks++;
        for (int index = 0; index < WIDTH; index++)
            if ($isunknown(outputs[index])) begin
                unknown++;
                if (notes < MAX_NOTES)
                    $display("seq_reset unknown %0t %s %b %s", $realtime, bit_name(index), outputs[index], where);
                notes++;
            end
    endtask

    always @(clk) #1ns check("clk");
    always @(cmp) #1ns check("cmp");
    always @(outputs) check("change");

    always @(negedge rst_n) begin
        #(SETTLE);
        checking = 1'b1;
        check("reset");
    end

    // Count frame starts
    // A frame starts where a cmp edge takes grp from the delta group back to the
    // offset group. A hold does that too, but never with rst_n high and rst_int low.
    int frames = 0;
    logic [1:0] grp_before = GROUP_OFFSET;

    always @(grp) begin
        if (grp_before == GROUP_DELTA && grp == GROUP_OFFSET && rst_n && !rst_int && $realtime == last_cmp)
            frames++;
        grp_before = grp;
    end

    // Wait for a number of frame starts, or report a stall
    int clocks = 0;
    int stalls = 0;

    always @(posedge clk) clocks++;

    task automatic wait_frames(input string name, input int count);
        int first_frame = frames;
        int first_clock = clocks;
        while (frames - first_frame < count && clocks - first_clock < WAIT_CLOCKS)
            @(frames or clocks);
        if (frames - first_frame < count) begin
            $display("seq_reset stall %s %0t", name, $realtime);
            stalls++;
        end
    endtask

    // Assert rst_n at a place in the frame, then release it
    // half picks the cmp edge that starts that half-period of a frame. Half -1
    // waits 20 clocks instead, which after a release lands in the start-up hold.
    // The offset counts from that edge, or with AT_CLK from the next clk rise.
    // dem keeps its level into the next case, so a case that follows one with
    // dem high resets in the middle of a rotation.
    // Each case counts the unknown bits from the end of the previous case.
    int counted = 0;

    task automatic reset_case(input string name, input int half, input int anchor, input realtime offset,
                              input realtime width, input logic test, input logic enable, input logic rotate,
                              input int after);
        // Find the place
        if (half < 0) begin
            repeat (20) @(posedge clk);
        end else begin
            wait_frames(name, 1);
            repeat (half) @(posedge cmp);
        end
        if (anchor == AT_CLK)
            @(posedge clk);
        #(offset);

        // Assert, with new quasi-static inputs
        $display("seq_reset case %s half %0d outputs %b at %0t, %0.1f ns after clk, %0.1f ns after cmp, zero_test %b, oe %b, dem %b",
                 name, half, outputs, $realtime, ($realtime - last_clk) / 1ns, ($realtime - last_cmp) / 1ns, test, enable,
                 rotate);
        rst_n = 1'b0;
        zero_test = test;
        oe = enable;
        dem = rotate;
        #(width);
        rst_n = 1'b1;

        // Run on
        wait_frames(name, after);
        $display("seq_reset done %s frames %0d unknown %0d", name, after, unknown - counted);
        counted = unknown;
    endtask

    // Cases
    initial begin
        $timeformat(-9, 1, " ns", 0);
        reset_case("power_up",      -1, AT_CLK,  700ns,   4000ns, 1'b0, 1'b1, 1'b1, FRAMES_AFTER);
        reset_case("frame_start",    0, AT_CMP,    0ns,   2500ns, 1'b1, 1'b1, 1'b0, FRAMES_AFTER);
        reset_case("offset_park",    5, AT_CLK,    0ns,   1000ns, 1'b1, 1'b0, 1'b1, FRAMES_AFTER);
        reset_case("zero_short",    11, AT_CMP,  0.5ns,     20ns, 1'b1, 1'b1, 1'b1, FRAMES_AFTER);
        reset_case("vbe_clk_fall",  13, AT_CLK,  500ns,   5300ns, 1'b0, 1'b0, 1'b0, FRAMES_AFTER);
        reset_case("delta_long",    19, AT_CMP, 2100ns,  12000ns, 1'b0, 1'b1, 1'b1, 0);
        reset_case("startup_hold",  -1, AT_CLK,  250ns,    900ns, 1'b1, 1'b0, 1'b1, FRAMES_AFTER);
        reset_case("frame_end",     23, AT_CLK, 999.9ns,  3000ns, 1'b0, 1'b1, 1'b0, FRAMES_AFTER);
        $display("seq_reset end checks %0d unknown %0d stalls %0d", checks, unknown, stalls);
        $finish;
    end

    // Stop a hung run
    initial begin
        #(LIMIT);
        $display("seq_reset timeout %0t", $realtime);
        $finish;
    end

endmodule
