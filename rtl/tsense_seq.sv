// tsense phase sequencer
`timescale 1ns/1ps

// Clock crossings
// en, oe, zero_test and dem pass two-flop synchronisers in the clk domain. The
// event domain reads the synchronised oe and zero_test only during a hold and
// at a frame start (the event entering half-period 0), and the synchronised
// dem only at a frame start. All are quasi-static, so a change is taken at the
// first frame start after it has settled, and a change that meets a frame
// start may be taken one frame late. ph returns
// to the clk domain through its own synchroniser for the watchdog. The event
// register is reset by clk-domain flops with asynchronous assertion, and leaves
// reset one clock after rst_int falls. By then the Coff1 dump has pulled cmp
// low, so no cmp edge is near the release.

module tsense_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       oe,
    input  logic       zero_test,
    input  logic       dem,
    input  logic       cmp,
    output logic       ph,
    output logic       chop,
    output logic       chop1,
    output logic [1:0] grp,
    output logic       park,
    output logic [8:0] sel,
    output logic       rst_int,
    output logic       tout,
    output logic       frame
);

    localparam logic [1:0] GROUP_OFFSET = 2'b00;
    localparam logic [1:0] GROUP_VBE    = 2'b01;
    localparam logic [1:0] GROUP_DELTA  = 2'b10;
    localparam logic [1:0] GROUP_ZERO   = 2'b11;

    localparam logic [4:0] LAST_HALF  = 5'd23;
    localparam logic [4:0] LAST_CLOCK = 5'd31;

    // Unit 0 on e1, units 1 to 8 on e2
    localparam logic [8:0] SEL_FIXED = 9'b111111110;

    // Chop sign of a sub-cycle from its slot in the + - - + group
    function automatic logic minus(input logic [1:0] slot);
        return slot == 2'd1 || slot == 2'd2;
    endfunction

    // Supervisor, clocked by clk

    logic       reset_meta, reset_sync;
    logic       en_meta, en_sync;
    logic       oe_meta, oe_sync;
    logic       test_meta, test_sync;
    logic       dem_meta, dem_sync;
    logic       ph_meta, ph_sync, ph_last;
    logic [4:0] timer;
    logic       hold, type_held, oe_held;
    logic       rst_int_next;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end

    // Synchronise the inputs and ph
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
            oe_meta   <= 1'b0;
            oe_sync   <= 1'b0;
            test_meta <= 1'b0;
            test_sync <= 1'b0;
            dem_meta  <= 1'b0;
            dem_sync  <= 1'b0;
            ph_meta   <= 1'b0;
            ph_sync   <= 1'b0;
            ph_last   <= 1'b0;
        end else begin
            en_meta   <= en;
            en_sync   <= en_meta;
            oe_meta   <= oe;
            oe_sync   <= oe_meta;
            test_meta <= zero_test;
            test_sync <= test_meta;
            dem_meta  <= dem;
            dem_sync  <= dem_meta;
            ph_meta   <= ph;
            ph_sync   <= ph_meta;
            ph_last   <= ph_sync;
        end

    // Hold rst_int for 32 clocks after en, and again after 32 clocks without an event
    always_comb begin
        rst_int_next = rst_int;
        if (!en_sync)
            rst_int_next = 1'b1;
        else if (rst_int)
            rst_int_next = timer != LAST_CLOCK;
        else if (ph_sync == ph_last)
            rst_int_next = timer == LAST_CLOCK;
    end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            rst_int <= 1'b1;
            timer   <= '0;
        end else begin
            rst_int <= rst_int_next;
            if (!en_sync || rst_int_next != rst_int || (!rst_int && ph_sync != ph_last))
                timer <= '0;
            else
                timer <= timer + 5'd1;
        end

    // Hold the event register one clock longer than rst_int. During a hold the
    // frame type and the output enable follow test_sync and oe_sync, whose
    // values after this edge are test_meta and oe_meta.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            hold      <= 1'b1;
            type_held <= 1'b0;
            oe_held   <= 1'b0;
        end else begin
            hold <= rst_int_next || rst_int;
            if (rst_int_next || rst_int) begin
                type_held <= test_meta;
                oe_held   <= oe_meta;
            end
        end

    // Event domain, clocked by cmp

    logic [4:0] half, half_next;
    logic [3:0] sub_next;
    logic       test_frame, test_next, test_set, test_cleared;
    logic       park_next;
    logic       output_on, output_next, output_set, output_cleared;
    logic       dem_frame;
    logic       group_start;

    assign half_next   = (half == LAST_HALF) ? 5'd0 : half + 5'd1;
    assign sub_next    = half_next[4:1];
    assign test_next   = (half_next == 5'd0) ? test_sync : test_frame;
    assign output_next = (half_next == 5'd0) ? oe_sync : output_on;
    assign group_start = half_next[2:0] == 3'd0;
    // Park C_S in the last two sub-cycles of a test frame's offset group
    assign park_next   = test_next && half_next[4:2] == 3'b001;

    // Count half-periods and decode the sampler controls
    always_ff @(posedge cmp or posedge hold)
        if (hold) begin
            half  <= '0;
            ph    <= 1'b0;
            chop  <= 1'b0;
            chop1 <= 1'b0;
            grp   <= GROUP_OFFSET;
        end else begin
            half  <= half_next;
            ph    <= half_next[0];
            chop  <= minus(sub_next[1:0]);
            chop1 <= half_next[0] ? minus(sub_next[1:0] + 2'd1) : minus(sub_next[1:0]);
            case (half_next[4:3])
                2'd0:    grp <= GROUP_OFFSET;
                2'd1:    grp <= test_next ? GROUP_ZERO : GROUP_VBE;
                default: grp <= GROUP_DELTA;
            endcase
        end

    // Frame type, in a copy cleared and a copy set by the hold.
    // The copies differ only from a hold until the first event after it, and
    // type_held picks the one that matches the frame type taken during the
    // hold. type_held changes only at the start of a hold or during it, when
    // the copies are forced, and the data change only at cmp edges with the
    // choice fixed, so the frame type makes no decoding glitch in operation.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            test_cleared <= 1'b0;
        else
            test_cleared <= test_next;

    always_ff @(posedge cmp or posedge hold)
        if (hold)
            test_set <= 1'b1;
        else
            test_set <= test_next;

    assign test_frame = type_held ? test_set : test_cleared;

    // Park holds C_S on sum from the event that ends the offset group's second
    // sub-cycle to the end of the group. A hold starts a frame at half 0, so
    // park is clear during a hold whatever the frame type.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            park <= 1'b0;
        else
            park <= park_next;

    // Load the enable from oe at every frame start and at the hold release,
    // which starts the first frame. Like the frame type, it is kept in a
    // cleared and a set copy, and oe_held picks one.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            output_cleared <= 1'b0;
        else
            output_cleared <= output_next;

    always_ff @(posedge cmp or posedge hold)
        if (hold)
            output_set <= 1'b1;
        else
            output_set <= output_next;

    assign output_on = oe_held ? output_set : output_cleared;

    // Keep frame low through the first frame after a hold. Its offset group
    // starts at the release and not on a cmp edge, so it cannot be timed.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            frame <= 1'b0;
        else if (half_next == 5'd0)
            frame <= output_next;
        else
            frame <= frame && half_next[4:3] == 2'd0;

    // Take dem at the frame start
    // The nine sel flops read this one flop a half-period later, when it has
    // settled. Reading dem_sync directly, they could split on a dem change that
    // meets their edge, and the rotation would keep two units or none on e1.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            dem_frame <= 1'b0;
        else if (half_next == 5'd0)
            dem_frame <= dem_sync;

    // Move the unit on e1 one step a frame with dem
    // sel moves at the event that ends the frame's first half-period and not at
    // the frame start, because C_S still holds the last delta-V_BE transfer on
    // the emitters through the sampler's hold after that event. A new unit steps
    // e1 by about 1 mV, which would put C_S times that step into the integrator
    // and move the offset group by up to 70 ns. The hold forces unit 0 whatever
    // dem is, and dem_frame stays clear until the second frame start after it.
    always_ff @(posedge cmp or posedge hold)
        if (hold)
            sel <= SEL_FIXED;
        else if (half_next == 5'd1)
            sel <= dem_frame ? {sel[7:0], sel[8]} : SEL_FIXED;

    // Period output. It keeps its level through a hold, and toggles once more
    // at the frame start that disables it, to close the last delta-V_BE period.
    always_ff @(posedge cmp or negedge reset_sync)
        if (!reset_sync)
            tout <= 1'b0;
        else if (group_start && (output_next || (half_next == 5'd0 && output_on)))
            tout <= !tout;

endmodule
