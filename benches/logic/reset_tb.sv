`timescale 1ns / 1ps

// The encoder runs alone here, because the model drives THERM and REFOK to
// known values from time 0 and could never present unknown inputs to a reset.
module reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int  CASES = 5;

    // reset phases, one encoder each so that every case starts unknown
    localparam int CLOCK_HIGH = 0;
    localparam int CLOCK_LOW = 1;
    localparam int RISING_EDGE = 2;
    localparam int STOPPED_LOW = 3;
    localparam int STOPPED_HIGH = 4;

    int reset_checks = 0;
    int unknown_bits = 0;
    int finished = 0;

    // alert threshold of each case, driven from the release of the reset on
    localparam logic [4*CASES-1:0] CASE_THR = {4'd15, 4'd14, 4'd7, 4'd1, 4'd0};

    // CODE and READY must be a known 0 while the reset and the hold-off
    // last, and ALERT a known 0 in reset and THR != 0 after it, so a wrong
    // known level counts here as well as an X or Z
    task automatic check_outputs(input logic [5:0] outputs, input logic alert_level,
                                 input string name, input string moment);
        logic [5:0] expected;
        int bad;
        reset_checks++;
        expected = {1'b0, alert_level, 4'd0};
        bad = 0;
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== expected[i])
                bad++;
        if (bad > 0) begin
            unknown_bits += bad;
            $display("reset case %s at %.3f us, %s: READY %b ALERT %b CODE %b",
                     name, $realtime / 1000.0, moment, outputs[5], outputs[4], outputs[3:0]);
        end
    endtask

    for (genvar c = 0; c < CASES; c++) begin : cases
        logic        clk;
        logic        rst_n;
        logic        en;
        logic        refok;
        logic [15:1] therm;
        logic [3:0]  thr;
        logic [3:0]  code;
        logic        alert;
        logic        ready;
        logic        running;
        string       name;

        localparam logic [3:0] THR_LEVEL = CASE_THR[4*c +: 4];

        lands_encoder encoder (
            .CLK   (clk),
            .RST_N (rst_n),
            .EN    (en),
            .REFOK (refok),
            .THERM (therm),
            .THR   (thr),
            .CODE  (code),
            .ALERT (alert),
            .READY (ready)
        );

        task automatic check_reset(input string moment);
            check_outputs({ready, alert, code}, 1'b0, name, moment);
        endtask

        task automatic check_holdoff(input string moment);
            check_outputs({ready, alert, code}, thr != 4'd0, name, moment);
        endtask

        initial begin
            clk = c == STOPPED_HIGH;
            running = c <= RISING_EDGE;
            forever begin
                #(PERIOD_NS / 2.0);
                if (running)
                    clk = !clk;
            end
        end

        task automatic assert_reset;
            case (c)
                CLOCK_HIGH:   begin @(posedge clk); #200; end
                CLOCK_LOW:    begin @(negedge clk); #200; end
                RISING_EDGE:  @(posedge clk);
                default:      #1700;
            endcase
            rst_n = 1'b0;
            #1 check_reset("just asserted");
        endtask

        task automatic release_reset;
            case (c)
                CLOCK_HIGH:   begin @(posedge clk); #200; end
                CLOCK_LOW:    begin @(negedge clk); #200; end
                RISING_EDGE:  @(posedge clk);
                default:      #3000;
            endcase
            check_reset("before release");
            thr = THR_LEVEL;
            rst_n = 1'b1;
            #1 check_reset("just released");
        endtask

        // edges with the reset held, or the first ones after its release
        task automatic watch_edges(input int count);
            repeat (count) begin
                @(posedge clk);
                #1;
                if (rst_n === 1'b0)
                    check_reset("after an edge");
                else
                    check_holdoff("after an edge");
            end
        endtask

        initial begin
            name = c == CLOCK_HIGH ? "clock high" : c == CLOCK_LOW ? "clock low" :
                   c == RISING_EDGE ? "rising edge" : c == STOPPED_LOW ? "clock stopped low" :
                   "clock stopped high";
            therm = 'x;
            refok = 1'bx;
            en = 1'bx;
            thr = 'x;
            rst_n = c == STOPPED_LOW ? 1'bx : 1'b1;

            // from the unknown state at power-up, inputs still unknown
            #3300;
            assert_reset();
            if (running)
                watch_edges(2);
            release_reset();
            running = 1'b1;
            watch_edges(3);

            // again once a code is out, at the same phase of the clock
            therm = 15'h00ff;
            refok = 1'b1;
            en = 1'b1;
            #(60 * PERIOD_NS);
            if (code != 4'd8 || ready !== 1'b1 || alert !== (THR_LEVEL > 4'd8))
                $fatal(1, "reset_tb: case %s shows CODE %b ALERT %b READY %b before its second reset",
                       name, code, alert, ready);
            if (c == STOPPED_LOW) begin
                @(negedge clk);
                running = 1'b0;
            end
            if (c == STOPPED_HIGH) begin
                @(posedge clk);
                running = 1'b0;
            end
            #(3 * PERIOD_NS);
            assert_reset();
            therm = 'x;
            refok = 1'bx;
            en = 1'bx;
            thr = 'x;
            if (running)
                watch_edges(2);
            release_reset();
            running = 1'b1;
            watch_edges(3);
            finished++;
        end
    end

    initial begin
        wait (finished == CASES);
        $display("reset_checks = %0d", reset_checks);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        $finish;
    end

endmodule
