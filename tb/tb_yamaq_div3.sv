// tb_yamaq_div3: self-checking Icarus bench of the divide-by-three readout
// rtl/yamaq_div3.sv (iverilog -g2012; run by tb/run.sh).
//
// Stimulus (fixed seed, so every run is the same): EVT (port CLK) with random
// high and low widths and random gaps, never shorter than the channel gives
// (high >= 0.4 ns, low >= 0.6 ns). PD is high from time 0. Each of SEQUENCES
// windows releases PD (with EVT low, or with EVT still high from power-down),
// sends the one arming EVT pulse (or, EVT high, the arming fall) that must
// count nothing, sends a number of counted events (0 to a few hundred), and
// enters power-down again, with EVT low or in the middle of the last pulse's
// high phase; some power-down phases carry EVT pulses of their own, which
// must count nothing either.
//
// Reference model: the count of the specification, kept apart from the RTL:
// armed at the first EVT fall after PD falls, one count per EVT rise while
// armed and PD is low. It is checked against the number of counted pulses
// the stimulus meant to send, so that a stimulus slip is caught too.
//
// Checks (each failed check adds one to `failures`):
//  - after every counted event: the host's count N = 3 E + r (E the OUT
//    transitions since the release, r = (Q1 xor Q3) + (Q2 xor Q3)) equals the
//    model's count; Q1 Q2 Q3 = the model's ring state, a legal one; exactly
//    one of Q1..Q3 changes from this EVT rise to the next (or to PD's rise);
//    OUT changes on every third event and on no other; E = count / 3;
//  - arming pulses and pulses in power-down change nothing (state 000);
//  - the host's read-out just before each PD rise equals the model's count;
//  - reset: no output is X or Z on any output change after the first PD edge
//    and at every event; the state is 000 from time 0, after every PD rise,
//    after every release and after every arming pulse;
//  - the two illegal states 010 and 101, deposited on the flops by force and
//    release in the middle of a window, are back in the legal ring within
//    two events and follow it afterwards, one flip-flop change an event.
// It prints `failures = N` once, at the end, and no other line of that form.
// Time-outs by count: more than MAX_CYCLES EVT rises, or the simulated time
// past SIM_LIMIT_PS, stop the run with $fatal (vvp exits 1) before the
// figure is printed.
`timescale 1ps/1ps

module tb_yamaq_div3;
    localparam int SEED        = 32'h59414d51;  // fixed: every run sends the same events
    localparam int SEQUENCES   = 80;            // windows of the random part
    localparam int T_HIGH_MIN  = 400;           // ps, EVT high, the channel's shortest
    localparam int T_LOW_MIN   = 600;           // ps, EVT low, the channel's shortest
    localparam int T_SAMPLE    = 100;           // ps after an edge at which the outputs are read
    localparam int MAX_CYCLES  = 100000;        // EVT rises; the run sends about 7,300
    localparam longint SIM_LIMIT_PS = 64'd2_000_000_000;  // 2 ms; the run takes about 0.11 ms
    localparam int MAX_PRINTED = 40;            // failed checks printed in full

    // COUNTED: an event of the window; ARMING: the pulse after a release;
    // IN_PD: a pulse in power-down; FREE: after an illegal deposit
    typedef enum int {COUNTED, ARMING, IN_PD, FREE} kind_t;

    logic CLK, PD;
    wire  OUT, RES1, RES0;

    yamaq_div3 dut (.CLK(CLK), .PD(PD), .OUT(OUT), .RES1(RES1), .RES0(RES0));

    int     failures = 0;
    integer seed = SEED;
    int     stim_count;      // counted pulses sent in this window
    int     n_counted, n_windows, n_pd_pulses, n_cut;
    bit     pd_seen = 0;     // the first PD edge has come
    logic [2:0] free_after;  // state after a FREE pulse (Q1 Q2 Q3)
    int     free_changes;

    // ---- outputs as the host sees them ------------------------------------
    function automatic logic [2:0] state();  // {Q1, Q2, Q3}
        return {RES0, RES1, OUT};
    endfunction

    function automatic bit legal(logic [2:0] s);
        return s === 3'b000 || s === 3'b100 || s === 3'b110 ||
               s === 3'b111 || s === 3'b011 || s === 3'b001;
    endfunction

    // the legal ring after k events from 000
    function automatic logic [2:0] ring_at(int k);
        case (k % 6)
            0: return 3'b000;
            1: return 3'b100;
            2: return 3'b110;
            3: return 3'b111;
            4: return 3'b011;
            default: return 3'b001;
        endcase
    endfunction

    function automatic logic [2:0] ring_next(logic [2:0] s);
        case (s)
            3'b000: return 3'b100;
            3'b100: return 3'b110;
            3'b110: return 3'b111;
            3'b111: return 3'b011;
            3'b011: return 3'b001;
            default: return 3'b000;  // 001
        endcase
    endfunction

    // E counted by the host: OUT transitions while PD is low, from the release
    int out_edges = 0;
    always @(negedge PD) out_edges = 0;
    always @(OUT) if (PD === 1'b0) out_edges = out_edges + 1;

    function automatic int host_count();
        logic [2:0] s = state();
        return 3 * out_edges + int'(s[2] ^ s[0]) + int'(s[1] ^ s[0]);
    endfunction

    // ---- reference model of the count (from the specification) -----------
    int ref_count = 0;
    bit ref_armed = 0;
    always @(posedge PD) ref_armed = 0;
    always @(negedge PD) begin ref_armed = 0; ref_count = 0; end
    always @(negedge CLK) if (PD === 1'b0) ref_armed = 1;
    always @(posedge CLK) if (ref_armed && PD === 1'b0) ref_count = ref_count + 1;

    // ---- flip-flop changes, each output on its own -----------------------
    int ch_q1 = 0, ch_q2 = 0, ch_q3 = 0;
    always @(RES0) ch_q1 = ch_q1 + 1;
    always @(RES1) ch_q2 = ch_q2 + 1;
    always @(OUT)  ch_q3 = ch_q3 + 1;
    task automatic zero_changes();
        ch_q1 = 0; ch_q2 = 0; ch_q3 = 0;
    endtask
    function automatic int changes();
        return ch_q1 + ch_q2 + ch_q3;
    endfunction

    // ---- failures ---------------------------------------------------------
    task automatic fail(input string msg);
        failures = failures + 1;
        if (failures <= MAX_PRINTED)
            $display("FAIL at %0d ps: %s", $time, msg);
        else if (failures == MAX_PRINTED + 1)
            $display("(further failed checks are counted, not printed)");
    endtask

    // bit by bit: Icarus 13's $isunknown reads 1 for a concatenation that
    // holds a net, even with every bit 0 or 1
    function automatic bit unknown(logic [2:0] s);
        for (int i = 0; i < 3; i++)
            if (s[i] !== 1'b0 && s[i] !== 1'b1) return 1;
        return 0;
    endfunction

    task automatic check_known(input string where);
        if (unknown(state()))
            fail($sformatf("%s: an output is X or Z (Q1 Q2 Q3 %b)", where, state()));
    endtask

    task automatic check_zero(input string where);
        if (state() !== 3'b000)
            fail($sformatf("%s: state %b, not 000", where, state()));
    endtask

    // X or Z on any output change after the first PD edge
    always @(OUT or RES1 or RES0)
        if (pd_seen) check_known("output change");

    // ---- watchdog, by count -----------------------------------------------
    int cycles = 0;
    always @(posedge CLK) begin
        cycles = cycles + 1;
        if (cycles > MAX_CYCLES) begin
            $display("time-out: more than %0d EVT cycles; no figure", MAX_CYCLES);
            $fatal(1);
        end
    end
    initial begin
        #(SIM_LIMIT_PS);
        $display("time-out: simulated time past %0d ps; no figure", SIM_LIMIT_PS);
        $fatal(1);
    end

    // ---- random widths (fixed seed) ---------------------------------------
    function automatic int rnd(int lo, int hi);  // uniform in [lo, hi]
        return lo + int'($unsigned($random(seed)) % (hi - lo + 1));
    endfunction

    function automatic int t_high();
        int p = rnd(0, 99);
        if (p < 70) return rnd(T_HIGH_MIN, 1200);
        if (p < 95) return rnd(1200, 5000);
        return rnd(5000, 30000);
    endfunction

    function automatic int t_low();
        int p = rnd(0, 99);
        if (p < 60) return rnd(T_LOW_MIN, 1500);
        if (p < 90) return rnd(1500, 10000);
        return rnd(10000, 200000);  // a gap between bursts
    endfunction

    // ---- read-out and power-down ------------------------------------------
    // the host reads the count just before it raises PD; PD then clears the ring
    task automatic enter_pd();
        if (host_count() != ref_count || ref_count != stim_count)
            fail($sformatf("read-out before PD: host %0d, model %0d, sent %0d",
                           host_count(), ref_count, stim_count));
        PD = 1'b1;
        #1;
        check_known("PD rise");
        check_zero("PD rise");
    endtask

    // one EVT pulse, CLK low on entry and on return; with cut, PD rises in
    // the middle of the high phase
    task automatic pulse(input kind_t kind, input bit cut);
        int h = t_high();
        int l = t_low();
        int k;
        logic [2:0] s_before = state();
        int t_cut;
        zero_changes();
        CLK = 1'b1;
        #(T_SAMPLE);
        check_known("EVT rise");
        case (kind)
            COUNTED: begin
                stim_count = stim_count + 1;
                n_counted = n_counted + 1;
                k = stim_count;
                if (ref_count != k)
                    fail($sformatf("model counted %0d, the stimulus sent %0d", ref_count, k));
                if (!legal(state()))
                    fail($sformatf("event %0d: illegal state %b", k, state()));
                if (state() !== ring_at(k))
                    fail($sformatf("event %0d: state %b after %b, model %b",
                                   k, state(), s_before, ring_at(k)));
                if (host_count() != ref_count)
                    fail($sformatf("event %0d: host rebuilds %0d, model %0d",
                                   k, host_count(), ref_count));
                if ((ch_q3 != 0) != (k % 3 == 0))
                    fail($sformatf("event %0d: OUT changed %0d times", k, ch_q3));
                if (out_edges != k / 3)
                    fail($sformatf("event %0d: %0d OUT transitions, model %0d",
                                   k, out_edges, k / 3));
            end
            ARMING: check_zero("arming pulse");
            IN_PD:  check_zero("pulse in power-down");
            FREE:   ;
        endcase
        if (cut) begin
            t_cut = rnd(0, h - T_SAMPLE - 50);
            #(t_cut);
            if (kind == COUNTED && changes() != 1)
                fail($sformatf("event %0d: %0d flip-flop changes before PD", k, changes()));
            if (kind == ARMING && changes() != 0)
                fail($sformatf("arming pulse: %0d flip-flop changes before PD", changes()));
            n_cut = n_cut + 1;
            enter_pd();
            #(h - T_SAMPLE - t_cut - 1);
        end else begin
            #(h - T_SAMPLE);
        end
        CLK = 1'b0;
        #(T_SAMPLE);
        check_known("EVT fall");
        #(l - T_SAMPLE);
        // from this rise to the next: one flip-flop change for an event
        // (fewer if PD cut it: checked above), none otherwise
        if (!cut) begin
            case (kind)
                COUNTED: if (changes() != 1)
                    fail($sformatf("event %0d: %0d flip-flop changes, not one", k, changes()));
                ARMING, IN_PD: if (changes() != 0)
                    fail($sformatf("%s: %0d flip-flop changes, not none",
                                   kind == ARMING ? "arming pulse" : "pulse in power-down",
                                   changes()));
                FREE: ;
            endcase
        end
        free_after = state();
        free_changes = changes();
    endtask

    // power-down phase (PD high, CLK low on entry): some pulses, EVT left
    // high or low at the release; then the release and the arming pulse
    task automatic pd_and_release(input int pd_pulses, input bit release_high, input bit arm_cut);
        #(rnd(1000, 30000));
        repeat (pd_pulses) begin
            n_pd_pulses = n_pd_pulses + 1;
            pulse(IN_PD, 1'b0);
        end
        if (release_high) begin
            CLK = 1'b1;       // EVT high in power-down
            #(rnd(T_HIGH_MIN, 5000));
        end
        check_zero("in power-down");
        PD = 1'b0;            // release
        n_windows = n_windows + 1;
        stim_count = 0;
        #(T_SAMPLE);
        check_known("PD release");
        check_zero("PD release");
        #(rnd(200, 3000));
        if (CLK) begin
            zero_changes();
            CLK = 1'b0;       // the arming fall
            #(T_SAMPLE);
            check_known("arming fall");
            check_zero("arming fall");
            #(t_low() - T_SAMPLE);
            if (changes() != 0)
                fail($sformatf("arming fall: %0d flip-flop changes", changes()));
        end else begin
            pulse(ARMING, arm_cut);
        end
    endtask

    // a window of n counted events, PD entered after it (cut: mid-pulse)
    task automatic window(input int n, input bit release_high, input bit enter_high,
                          input int pd_pulses);
        bit arm_cut = (n == 0) && enter_high && !release_high;
        pd_and_release(pd_pulses, release_high, arm_cut);
        if (arm_cut) return;  // PD rose during the arming pulse
        for (int i = 1; i <= n; i++)
            pulse(COUNTED, enter_high && i == n);
        if (!(enter_high && n > 0)) enter_pd();
    endtask

    // deposit an illegal state in the middle of a window (CLK low, armed);
    // the ring must be legal within two events and follow it after that
    task automatic illegal_start(input logic [2:0] s);
        logic [2:0] prev;
        bit in_ring = 0;
        // constants only: Icarus evaluates a forced expression once
        case (s)
            3'b010: begin force dut.q1 = 1'b0; force dut.q2 = 1'b1; force dut.q3 = 1'b0; end
            3'b101: begin force dut.q1 = 1'b1; force dut.q2 = 1'b0; force dut.q3 = 1'b1; end
            default: fail($sformatf("no deposit written for %b", s));
        endcase
        #(T_SAMPLE);
        release dut.q1;
        release dut.q2;
        release dut.q3;
        #(T_SAMPLE);
        if (state() !== s)
            fail($sformatf("deposit of %b did not take: state %b", s, state()));
        prev = state();
        for (int e = 1; e <= 8; e++) begin
            pulse(FREE, 1'b0);
            check_known("illegal-state run");
            if (in_ring) begin
                if (free_after !== ring_next(prev) || free_changes != 1)
                    fail($sformatf("from %b: event %0d went %b to %b with %0d changes",
                                   s, e, prev, free_after, free_changes));
            end else if (legal(free_after)) begin
                in_ring = 1;
            end else if (e >= 2) begin
                fail($sformatf("from %b: still illegal (%b) after %0d events", s, free_after, e));
            end
            prev = free_after;
        end
        if (!in_ring)
            fail($sformatf("from %b: never back in the ring", s));
        // the host's count of this window is void: PD rises with no read-out
        PD = 1'b1;
        #1;
        check_zero("PD rise after the illegal-state run");
    endtask

    // ---- the run ----------------------------------------------------------
    initial begin
        int n, p;
        n_counted = 0; n_windows = 0; n_pd_pulses = 0; n_cut = 0;
        stim_count = 0;
        CLK = 1'b0;
        // PD high from time 0, by a nonblocking assignment: its X-to-1 edge
        // comes after every process of the RTL waits on its events
        PD <= 1'b1;
        #1;
        pd_seen = 1;
        check_known("time 0 in PD");
        check_zero("time 0 in PD");

        // fixed windows: the small counts, the three phases of the ring at
        // both PD entries, EVT high and low at the release
        for (int i = 0; i <= 13; i++)
            window(i % 7, i % 2, (i / 7) % 2, i % 3);
        window(299, 1'b0, 1'b0, 0);
        window(300, 1'b1, 1'b1, 1);
        window(301, 1'b0, 1'b1, 2);

        // the two illegal states, each in its own window, after some events
        pd_and_release(0, 1'b0, 1'b0);
        for (int i = 1; i <= 4; i++) pulse(COUNTED, 1'b0);
        illegal_start(3'b010);
        pd_and_release(1, 1'b1, 1'b0);
        for (int i = 1; i <= 2; i++) pulse(COUNTED, 1'b0);
        illegal_start(3'b101);
        // back from the illegal runs: an ordinary window must count again
        pd_and_release(0, 1'b0, 1'b0);
        for (int i = 1; i <= 7; i++) pulse(COUNTED, 1'b0);
        enter_pd();

        // random windows
        for (int s = 0; s < SEQUENCES; s++) begin
            p = rnd(0, 99);
            if (p < 50)      n = rnd(0, 20);
            else if (p < 80) n = rnd(21, 100);
            else             n = rnd(101, 400);
            window(n, rnd(0, 1), rnd(0, 1), rnd(0, 99) < 30 ? rnd(1, 4) : 0);
        end

        #(5000);
        check_known("end of run");
        check_zero("end of run, in PD");
        $display("ran: %0d windows, %0d counted events, %0d PD entries mid-pulse, %0d pulses in power-down, illegal starts 010 and 101, %0d EVT cycles, %0d ps",
                 n_windows, n_counted, n_cut, n_pd_pulses, cycles, $time);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
