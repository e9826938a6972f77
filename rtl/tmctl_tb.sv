// tmctl bench with the palm-phase model
`timescale 1ns/1ps

module tmctl_tb;

    localparam int  CYCLE_LIMIT = 40000;
    localparam real PI          = 3.14159265358979;
    localparam real VCM         = 1.65;
    localparam real TONE_PEAK   = 0.010;
    localparam real TONE_HZ     = 1.0e6;
    localparam real SCK_HALF_NS = 83.0;

    // clock the controller
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       csn = 1'b1;
    logic       sck = 1'b0;
    logic       sdi = 1'b0;
    logic       tm_short;
    logic       atb_en;
    logic [1:0] atb_sel;

    tmctl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .csn      (csn),
        .sck      (sck),
        .sdi      (sdi),
        .tm_short (tm_short),
        .atb_en   (atb_en),
        .atb_sel  (atb_sel)
    );

    always #10 clk = !clk;

    // load the cell model
    real        vinp = VCM;
    real        vinn = VCM;
    real        voutp;
    real        voutn;
    real        atb_v;
    real        atb_i;
    logic [2:0] code = 3'd3;
    logic       pd = 1'b0;
    logic       atb_driven;

    palm_phase_model model (
        .vinp       (vinp),
        .vinn       (vinn),
        .voutp      (voutp),
        .voutn      (voutn),
        .code       (code),
        .pd         (pd),
        .tm_short   (tm_short),
        .atb_en     (atb_en),
        .atb_sel    (atb_sel),
        .atb_v      (atb_v),
        .atb_i      (atb_i),
        .atb_driven (atb_driven)
    );

    // drive a tone at the inputs
    always #1 begin
        vinp = VCM + 0.5 * TONE_PEAK * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);
        vinn = 2.0 * VCM - vinp;
    end

    // stop a run that never ends
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles >= CYCLE_LIMIT)
            $fatal(1, "timeout: no end after %0d clock cycles", CYCLE_LIMIT);
    end

    // read the expected figures from the model's parameter file
    real vos_expected = 0.0;
    real iref_expected = 2.0e-6;
    real ib_expected [8];
    bit  ib_given [8];

    task automatic read_params();
        string path;
        string line;
        string name;
        real   value;
        int    fd;
        int    k;

        if (!$value$plusargs("params=%s", path)) begin
            $display("no +params file: the model's defaults are expected");
        end else begin
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "cannot read the parameter file %s", path);
            while ($fgets(line, fd) > 0) begin
                if (line.len() == 0 || line[0] == "#")
                    continue;
                if ($sscanf(line, "%s %f", name, value) != 2)
                    continue;
                if (name == "vos_v")
                    vos_expected = value;
                else if (name == "iref_a")
                    iref_expected = value;
                else if ($sscanf(name, "ib_a_%d", k) == 1 && k >= 0 && k < 8) begin
                    ib_expected[k] = value;
                    ib_given[k] = 1'b1;
                end
            end
            $fclose(fd);
            $display("parameters from %s", path);
        end

        for (int i = 0; i < 8; i++)
            if (!ib_given[i])
                ib_expected[i] = (i + 1) * iref_expected / 8.0;
        $display("expected offset %.4f mV, IB at code 0 %.4f uA", vos_expected * 1e3, ib_expected[0] * 1e6);
    endtask

    // count and print the checks
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit pass, input string detail);
        checks++;
        if (!pass)
            failures++;
        $display("%s %s: %s", pass ? "PASS" : "FAIL", name, detail);
    endtask

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    // send on the serial port, mode 0, MSB first
    task automatic send_bits(input logic [15:0] bits, input int count);
        csn = 1'b0;
        #(SCK_HALF_NS);
        for (int i = count - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(SCK_HALF_NS) sck = 1'b1;
            #(SCK_HALF_NS) sck = 1'b0;
        end
        #(SCK_HALF_NS) csn = 1'b1;
        sdi = 1'b0;
        #(3 * SCK_HALF_NS);
    endtask

    task automatic send(input logic [7:0] word);
        send_bits({8'h00, word}, 8);
    endtask

    task automatic unlock();
        send(8'h5A);
        send(8'hC3);
    endtask

    task automatic pulse_reset();
        #7 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);
    endtask

    // measure over a window, once a nanosecond
    real vod_min;
    real vod_max;
    real vod_mean;
    real atb_v_mean;
    real atb_i_mean;
    real atb_v_error;
    real atb_v_peak;
    real atb_i_peak;
    bit  driven_high;
    bit  driven_low;

    task automatic observe(input int settle_ns, input int window_ns, input int sel);
        real vod;
        real reference;

        #(settle_ns);
        vod_min = 1e9;
        vod_max = -1e9;
        vod_mean = 0.0;
        atb_v_mean = 0.0;
        atb_i_mean = 0.0;
        atb_v_error = 0.0;
        atb_v_peak = 0.0;
        atb_i_peak = 0.0;
        driven_high = 1'b1;
        driven_low = 1'b1;
        for (int t = 0; t < window_ns; t++) begin
            #1;
            vod = voutp - voutn;
            if (vod < vod_min) vod_min = vod;
            if (vod > vod_max) vod_max = vod;
            vod_mean += vod / window_ns;
            atb_v_mean += atb_v / window_ns;
            atb_i_mean += atb_i / window_ns;
            reference = sel == 0 ? voutp : sel == 1 ? voutn : 0.0;
            if ((atb_v - reference) > atb_v_error) atb_v_error = atb_v - reference;
            if ((reference - atb_v) > atb_v_error) atb_v_error = reference - atb_v;
            if (atb_v > atb_v_peak) atb_v_peak = atb_v;
            if (-atb_v > atb_v_peak) atb_v_peak = -atb_v;
            if (atb_i > atb_i_peak) atb_i_peak = atb_i;
            if (-atb_i > atb_i_peak) atb_i_peak = -atb_i;
            if (atb_driven !== 1'b1) driven_high = 1'b0;
            if (atb_driven !== 1'b0) driven_low = 1'b0;
        end
    endtask

    // settle for three microseconds, then watch four tone periods
    localparam int SETTLE_NS = 3000;
    localparam int WINDOW_NS = 4000;

    function automatic string swing();
        return $sformatf("output swing %.2f mV peak to peak against %.2f mV at the input",
                         (vod_max - vod_min) * 1e3, 2.0 * TONE_PEAK * 1e3);
    endfunction

    function automatic bit follows();
        return near(vod_max - vod_min, 2.0 * TONE_PEAK, 0.1 * 2.0 * TONE_PEAK);
    endfunction

    function automatic bit blocked();
        return vod_max - vod_min < 0.1 * 2.0 * TONE_PEAK;
    endfunction

    function automatic string controls();
        return $sformatf("tm_short %b atb_en %b atb_sel %b", tm_short, atb_en, atb_sel);
    endfunction

    function automatic bit normal_controls();
        return {tm_short, atb_en, atb_sel} === 4'b0000;
    endfunction

    // check the normal state: controls low, pad released, tone passed
    task automatic check_normal(input string step);
        check({step, ": controls normal"}, normal_controls(), controls());
        observe(SETTLE_NS, WINDOW_NS, 2);
        check({step, ": pad released"}, driven_low && atb_v_peak == 0.0 && atb_i_peak == 0.0,
              $sformatf("atb_driven %s, atb_v peak %.3g V, atb_i peak %.3g A",
                        driven_low ? "stayed 0" : "left 0", atb_v_peak, atb_i_peak));
        check({step, ": output follows the input"}, follows(), swing());
    endtask

    // check that a command after the sequence changes nothing
    task automatic check_locked(input string step);
        send(8'h81);
        repeat (4) @(posedge clk);
        check({step, ": still locked"}, normal_controls() && atb_driven === 1'b0,
              {controls(), $sformatf(", atb_driven %b", atb_driven)});
    endtask

    real outp_level;
    real outn_level;

    initial begin
        read_params();

        // check the state after reset
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        check_normal("after reset");

        // try wrong keys
        send(8'h5B);
        send(8'hC3);
        check_locked("wrong first word 5B");

        send(8'h5A);
        send(8'hC2);
        check_locked("wrong second word C2");

        // The seven bits follow a word that ends in 0, which leaves 5A in the
        // shift register. Only the bit count can refuse the frame.
        send(8'h80);
        send_bits(16'h005A, 7);
        send(8'hC3);
        check_locked("first word in 7 bits");

        send_bits(16'h005A, 9);
        send(8'hC3);
        check_locked("first word in 9 bits");

        send(8'h5A);
        send_bits(16'h0043, 7);
        check_locked("second word in 7 bits");

        send(8'h5A);
        send_bits(16'h01C3, 9);
        check_locked("second word in 9 bits");

        send(8'h5A);
        send(8'h00);
        send(8'hC3);
        check_locked("gap word 00 inside the key");

        send(8'h5A);
        send_bits(16'h0000, 0);
        send(8'hC3);
        check_locked("empty frame inside the key");

        // short the input, pad on outp
        unlock();
        send(8'h81);
        check("short outp: controls", {tm_short, atb_en, atb_sel} === 4'b1100, controls());
        observe(SETTLE_NS, WINDOW_NS, 0);
        outp_level = atb_v_mean;
        check("short outp: pad driven", driven_high, driven_high ? "atb_driven stayed 1" : "atb_driven left 1");
        check("short outp: atb_v is outp", atb_v_error < 1e-6 && atb_v_peak > 0.1,
              $sformatf("worst difference %.3g V, mean %.4f V", atb_v_error, atb_v_mean));
        check("short outp: no bias current", atb_i_peak == 0.0, $sformatf("atb_i peak %.3g A", atb_i_peak));
        check("short outp: input shut out", blocked(), swing());

        // short the input, pad on outn
        send(8'h82);
        check("short outn: controls", {tm_short, atb_en, atb_sel} === 4'b1101, controls());
        observe(SETTLE_NS, WINDOW_NS, 1);
        outn_level = atb_v_mean;
        check("short outn: pad driven", driven_high, driven_high ? "atb_driven stayed 1" : "atb_driven left 1");
        check("short outn: atb_v is outn", atb_v_error < 1e-6 && atb_v_peak > 0.1,
              $sformatf("worst difference %.3g V, mean %.4f V", atb_v_error, atb_v_mean));
        check("short outn: input shut out", blocked(), swing());
        check("short: outp minus outn is the offset",
              near(outp_level - outn_level, vos_expected, 0.1 * vos_expected + 50e-6),
              $sformatf("%.4f mV against %.4f mV", (outp_level - outn_level) * 1e3, vos_expected * 1e3));

        // monitor the bias at three codes
        send(8'h84);
        check("ibmon: controls", {tm_short, atb_en, atb_sel} === 4'b0110, controls());
        for (int k = 0; k < 8; k++) begin
            if (k != 0 && k != 3 && k != 7)
                continue;
            code = k;
            observe(SETTLE_NS, 200, 2);
            check($sformatf("ibmon code %0d: atb_i is IB", k), near(atb_i_mean, ib_expected[k], 1e-3 * ib_expected[k]),
                  $sformatf("%.4f uA against %.4f uA", atb_i_mean * 1e6, ib_expected[k] * 1e6));
        end
        code = 3'd3;
        observe(SETTLE_NS, WINDOW_NS, 2);
        check("ibmon: pad driven, no voltage", driven_high && atb_v_peak == 0.0,
              $sformatf("atb_driven %s, atb_v peak %.3g V", driven_high ? "stayed 1" : "left 1", atb_v_peak));
        check("ibmon: output follows the input", follows(), swing());

        // return to normal, still unlocked
        send(8'h80);
        check_normal("normal word");
        send(8'h81);
        check("normal word: still unlocked", {tm_short, atb_en, atb_sel} === 4'b1100, controls());

        // relock by a wrong command word
        send(8'h83);
        check_normal("relock by word 83");
        check_locked("relock by word 83");

        // relock by a broken frame
        unlock();
        send(8'h84);
        check("before a broken frame: ibmon", {tm_short, atb_en, atb_sel} === 4'b0110, controls());
        send_bits(16'h0081, 7);
        check_normal("relock by a 7-bit frame");
        check_locked("relock by a 7-bit frame");

        // relock by reset
        unlock();
        send(8'h82);
        check("before reset: short outn", {tm_short, atb_en, atb_sel} === 4'b1101, controls());
        pulse_reset();
        check_normal("relock by reset");
        check_locked("relock by reset");

        // unlock once more
        unlock();
        send(8'h81);
        check("unlocked again: short outp", {tm_short, atb_en, atb_sel} === 4'b1100, controls());
        observe(SETTLE_NS, WINDOW_NS, 0);
        check("unlocked again: atb_v is outp", atb_v_error < 1e-6 && driven_high,
              $sformatf("worst difference %.3g V", atb_v_error));
        send(8'h80);
        check_normal("back to normal");

        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
