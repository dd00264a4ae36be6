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

    // every bit must be a known 0 while the reset and the hold-off last, so a
    // known 1 counts here as well as an X or Z
    task automatic check_code(input logic [3:0] code, input string name, input string moment);
        int bad;
        reset_checks++;
        bad = 0;
        for (int i = 0; i < 4; i++)
            if (code[i] !== 1'b0)
                bad++;
        if (bad > 0) begin
            unknown_bits += bad;
            $display("reset case %s at %.3f us, %s: CODE %b", name, $realtime / 1000.0, moment, code);
        end
    endtask

    for (genvar c = 0; c < CASES; c++) begin : cases
        logic        clk;
        logic        rst_n;
        logic        refok;
        logic [15:1] therm;
        logic [3:0]  code;
        logic        running;
        string       name;

        lands_encoder encoder (
            .CLK   (clk),
            .RST_N (rst_n),
            .REFOK (refok),
            .THERM (therm),
            .CODE  (code)
        );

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
            #1 check_code(code, name, "just asserted");
        endtask

        task automatic release_reset;
            case (c)
                CLOCK_HIGH:   begin @(posedge clk); #200; end
                CLOCK_LOW:    begin @(negedge clk); #200; end
                RISING_EDGE:  @(posedge clk);
                default:      #3000;
            endcase
            check_code(code, name, "before release");
            rst_n = 1'b1;
            #1 check_code(code, name, "just released");
        endtask

        // edges with the reset held, or the first ones after its release
        task automatic watch_edges(input int count);
            repeat (count) begin
                @(posedge clk);
                #1 check_code(code, name, "after an edge");
            end
        endtask

        initial begin
            name = c == CLOCK_HIGH ? "clock high" : c == CLOCK_LOW ? "clock low" :
                   c == RISING_EDGE ? "rising edge" : c == STOPPED_LOW ? "clock stopped low" :
                   "clock stopped high";
            therm = 'x;
            refok = 1'bx;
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
            #(60 * PERIOD_NS);
            if (code != 4'd8)
                $fatal(1, "reset_tb: case %s shows CODE %b before its second reset", name, code);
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
