// Dratank calibration and lock control

`timescale 1ns / 1ps

module dratank_ctrl (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       enable,
    input  logic       standby,
    input  logic       amp_high,
    input  logic       vt_low,
    input  logic       vt_high,
    input  logic       near,
    output logic [4:0] band,
    output logic [5:0] tail,
    output logic [3:0] setpoint,
    output logic [1:0] icp,
    output logic       bias_en,
    output logic       vco_en,
    output logic       div_rstb,
    output logic       cp_en,
    output logic       vtune_preset,
    output logic       locked,
    output logic       relock_ready,
    output logic       lol,
    output logic       cal_fail,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready
);

    // Cycle counts of the reference clock
    localparam int BIAS_CYCLES = 200;      // bias start-up and settling, 2 us
    localparam int TRIM_CYCLES = 48;       // tail mirrors and detector average after a code step
    localparam int READ_CYCLES = 24;       // detector after its set point is switched
    localparam int BAND_CYCLES = 16;       // oscillator after a band step
    localparam int WINDOW_CYCLES = 256;    // one count window, 0.2 % a count on both edges
    localparam int COUNT_CYCLES = 4;       // counters still after the divider stops
    localparam int TRACK_CYCLES = 1024;    // tracking trim period while locked
    localparam int RAIL_CYCLES = 256;      // window comparator held before the rail flag
    localparam int WAKE_CYCLES = 8;        // oscillator start, 80 ns against 54 ns at worst on the extracted core
    localparam int NEAR_FLOOR = 8;         // least qualification count of lock and of relock_ready
    localparam int RETRIES = 3;            // failed acquisitions before CAL_FAIL
    localparam int HOLD_CYCLES = 2000;     // standby that keeps vtune on the filter, 20 us, so leakage moves it 5 mV at most

    // The relock time-out counts from the first cycle that sees the standby pin low, which the
    // synchroniser delays by up to two cycles, so 98 cycles end within 1 us of the pin.
    localparam int RELOCK_CYCLES = 98;

    // Register limits
    // A held relock settles within a 50-cycle boost at every corner of the model. With near held off
    // through the whole boost, relock_ready rises about 67 cycles plus the count after the standby
    // pin, so a count of 16 keeps it within 0.9 us and ahead of the time-out, and no legal value
    // forces lol.
    localparam int BOOST_LIMIT = 50;
    localparam int READY_LIMIT = 16;

    // Window count at the target, both edges of fb over 256 reference cycles
    localparam logic [9:0] COUNT_TARGET = 10'd512;
    localparam logic [9:0] COUNT_RAISE = 10'd511;

    typedef enum logic [2:0] {
        OFF         = 3'd0,
        BIAS_WAIT   = 3'd1,
        AMP_TRIM    = 3'd2,
        BAND_SEARCH = 3'd3,
        SETTLE      = 3'd4,
        LOCKED      = 3'd5,
        STANDBY     = 3'd6,
        CAL_FAIL    = 3'd7
    } state_t;

    // Reset release and input synchronisers
    logic       rst_meta, rst_sync;
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {rst_sync, rst_meta} <= 2'b00;
        else        {rst_sync, rst_meta} <= {rst_meta, 1'b1};

    logic [5:0] in_meta, in_sync;
    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) {in_sync, in_meta} <= '0;
        else begin
            in_meta <= {enable, standby, amp_high, vt_low, vt_high, near};
            in_sync <= in_meta;
        end
    logic enable_s, standby_s, amp_s, vt_low_s, vt_high_s, near_s;
    assign {enable_s, standby_s, amp_s, vt_low_s, vt_high_s, near_s} = in_sync;
    wire window_out = vt_low_s | vt_high_s;

    // Enables
    // A flop beside the divider takes div_rstb on the next rising edge, so the divider runs one
    // cycle behind it and div_running follows the divider. The pump and the preset wait for that
    // edge. The divider's first rising edge comes a whole period after it, so the PFD's first
    // reference edge meets it whatever the reference's duty cycle.
    logic div_run, pump_run, preset_hold, div_running, count_hold, vtune_held;
    logic [1:0] icp_next;
    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            div_rstb     <= 1'b0;
            div_running  <= 1'b0;
            cp_en        <= 1'b0;
            vtune_preset <= 1'b1;
            icp          <= 2'd0;
        end else begin
            div_rstb     <= div_run;
            div_running  <= div_rstb;
            cp_en        <= pump_run && div_rstb;
            vtune_preset <= preset_hold || (!div_rstb && !vtune_held);
            icp          <= icp_next;
        end

    // Keep the counts half a cycle past the divider's stop, until the first synchroniser stage has taken them
    always_ff @(negedge clk_ref or negedge rst_sync)
        if (!rst_sync) count_hold <= 1'b0;
        else           count_hold <= div_running;
    wire counting = div_running || count_hold;

    // Feedback edge counters, Gray coded, held clear while the divider is stopped
    logic [9:0] rise_count, rise_gray, fall_count, fall_gray;
    always_ff @(posedge fb_clk or negedge counting)
        if (!counting) begin
            rise_count <= '0;
            rise_gray  <= '0;
        end else begin
            rise_count <= rise_count + 10'd1;
            rise_gray  <= (rise_count + 10'd1) ^ ((rise_count + 10'd1) >> 1);
        end
    always_ff @(negedge fb_clk or negedge counting)
        if (!counting) begin
            fall_count <= '0;
            fall_gray  <= '0;
        end else begin
            fall_count <= fall_count + 10'd1;
            fall_gray  <= (fall_count + 10'd1) ^ ((fall_count + 10'd1) >> 1);
        end

    // Cross both counts into the reference domain
    // The first stage samples on the falling edge, half a period away from locked feedback edges.
    logic [9:0] rise_meta, rise_sync, fall_meta, fall_sync;
    always_ff @(negedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            rise_meta <= '0;
            fall_meta <= '0;
        end else begin
            rise_meta <= rise_gray;
            fall_meta <= fall_gray;
        end
    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            rise_sync <= '0;
            fall_sync <= '0;
        end else begin
            rise_sync <= rise_meta;
            fall_sync <= fall_meta;
        end

    function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
        logic [9:0] value;
        value[9] = gray[9];
        for (int i = 8; i >= 0; i--) value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    wire [9:0] rise_edges = gray_to_binary(rise_sync);
    wire [9:0] fall_edges = gray_to_binary(fall_sync);
    wire [9:0] window_count = rise_edges + fall_edges;

    // Accumulated edge difference since the pump was enabled, never cleared while it runs
    // The decoded rising count is registered once more to keep the decode off the sequencer's paths,
    // so it trails the reference count by two edges, which the offset removes.
    // Both counts wrap, so their difference is read modulo 1024.
    logic [9:0] ref_edges, rise_decoded;
    logic       edges_valid;
    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            ref_edges    <= '0;
            rise_decoded <= '0;
            edges_valid  <= 1'b0;
        end else begin
            rise_decoded <= rise_edges;
            if (!cp_en) begin
                ref_edges   <= '0;
                edges_valid <= 1'b0;
            end else begin
                ref_edges <= ref_edges + 10'd1;
                if (ref_edges == 10'd2) edges_valid <= 1'b1;
            end
        end
    // A re-acquisition without a band search keeps the counters and takes the slipped difference as its base.
    logic [9:0] difference_base;
    wire [9:0] edge_difference = ref_edges - rise_decoded - 10'd2;
    wire [9:0] phase_difference = edge_difference - difference_base;
    wire in_lock_range = (phase_difference == 10'd0) || (phase_difference == 10'd1) || (phase_difference == 10'h3ff);
    wire cycle_slip = edges_valid && !in_lock_range;

    // Registers
    logic       recal_en, band_override, tail_override, recal_request;
    logic [3:0] setpoint_reg;
    logic [7:0] lock_count_reg, boost_reg, ready_count_reg;
    logic [1:0] icp_default, icp_boost;
    logic [4:0] band_reg;
    logic [5:0] tail_reg;
    logic       lol_flag, rail_flag;
    logic [9:0] last_count;
    state_t     state;

    wire write = psel && penable && pwrite;
    wire status_clear = write && (paddr == 4'h7);

    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            recal_en       <= 1'b1;
            band_override  <= 1'b0;
            tail_override  <= 1'b0;
            recal_request  <= 1'b0;
            setpoint_reg   <= 4'd5;
            lock_count_reg <= 8'd64;
            icp_default    <= 2'd0;
            icp_boost      <= 2'd1;
            boost_reg      <= 8'(BOOST_LIMIT);
            ready_count_reg <= 8'd8;
            band_reg       <= 5'd16;
            tail_reg       <= 6'd32;
        end else begin
            recal_request <= 1'b0;
            if (write)
                case (paddr)
                    4'h0: {recal_request, tail_override, band_override, recal_en} <= pwdata[3:0];
                    4'h1: setpoint_reg <= pwdata[3:0];
                    4'h2: lock_count_reg <= pwdata;
                    4'h3: {icp_boost, icp_default} <= pwdata[3:0];
                    4'h4: boost_reg <= (pwdata > 8'(BOOST_LIMIT)) ? 8'(BOOST_LIMIT) : pwdata;
                    4'h5: band_reg <= pwdata[4:0];
                    4'h6: tail_reg <= pwdata[5:0];
                    4'hb: ready_count_reg <= (pwdata < 8'(NEAR_FLOOR)) ? 8'(NEAR_FLOOR) :
                                             (pwdata > 8'(READY_LIMIT)) ? 8'(READY_LIMIT) : pwdata;
                    default: ;
                endcase
        end

    assign pready = 1'b1;
    always_comb begin
        prdata = 8'h00;
        if (psel && !pwrite)
            case (paddr)
                4'h0: prdata = {5'd0, tail_override, band_override, recal_en};
                4'h1: prdata = {4'd0, setpoint_reg};
                4'h2: prdata = lock_count_reg;
                4'h3: prdata = {4'd0, icp_boost, icp_default};
                4'h4: prdata = boost_reg;
                4'h5: prdata = {3'd0, band};
                4'h6: prdata = {2'd0, tail};
                4'h7: prdata = {vt_high_s, vt_low_s, amp_s, relock_ready, rail_flag, cal_fail, lol_flag, locked};
                4'h8: prdata = {5'd0, state};
                4'h9: prdata = last_count[7:0];
                4'ha: prdata = {6'd0, last_count[9:8]};
                4'hb: prdata = ready_count_reg;
                default: prdata = 8'h00;
            endcase
    end

    // Sequencer
    typedef enum logic [2:0] {
        STEP_SETTLE,     // code applied, waiting
        STEP_COUNT,      // divider running over the window
        STEP_DRAIN,      // divider stopped, counts crossing over
        STEP_READ_HIGH,  // detector at the set point plus one
        STEP_WAKE        // oscillator on, divider and pump held
    } step_t;

    step_t      step;
    logic [10:0] timer;
    logic [2:0] bit_index;
    logic [4:0] best_band;
    logic [9:0] best_count;
    logic       search_final, refine, amp_at_setpoint;
    logic [1:0] refine_steps, retries;
    logic [9:0] lock_timer;
    logic [8:0] rail_timer;
    logic [7:0] boost_timer;
    logic [2:0] boost_trail;
    logic [7:0] ready_count;
    logic [6:0] relock_timer;
    logic       relocking, relock_late;
    logic [$clog2(HOLD_CYCLES + 1) - 1:0] hold_timer;
    logic       setpoint_up;

    function automatic logic [9:0] distance(input logic [9:0] count);
        return (count > COUNT_TARGET) ? count - COUNT_TARGET : COUNT_TARGET - count;
    endfunction

    // Trial outcomes: a low swing keeps the tail bit, a count at or above the raise level keeps the band bit
    wire [5:0] kept_tail = amp_s ? tail & ~(6'd1 << bit_index) : tail;
    wire [4:0] kept_band = (last_count >= COUNT_RAISE) ? band : band & ~(5'd1 << bit_index);
    wire       band_nearer = distance(last_count) < distance(best_count);
    wire [4:0] chosen_band = band_nearer ? band : best_band;
    wire [9:0] chosen_count = band_nearer ? last_count : best_count;

    // Two-threshold rule: up below both readings, down above both, hold between
    wire [5:0] tracked_tail = (!amp_at_setpoint && !amp_s && tail != 6'd63) ? tail + 6'd1 :
                              (amp_at_setpoint && amp_s && tail != 6'd0) ? tail - 6'd1 : tail;

    wire [9:0] lock_cycles = (lock_count_reg < 8'd2) ? 10'(NEAR_FLOOR) : {lock_count_reg, 2'b00};

    // A near cycle counts only with both window comparators clear and no edge difference
    wire near_held = near_s && !window_out && edges_valid && phase_difference == 10'd0 && (state == SETTLE || state == LOCKED);

    // relock_ready needs the boost and its trail over, since near judges the pulses of three cycles back,
    // but the near count runs through the boost, so a settled loop is ready as the boost ends
    wire boost_done = (boost_timer == 8'd0) && (boost_trail == 3'd0);
    wire near_ready = near_held && boost_done && ({1'b0, ready_count} + 9'd1 >= {1'b0, ready_count_reg});
    wire ready_rise = relocking && !relock_late && near_ready && state == SETTLE && !standby_s && enable_s;

    assign setpoint = (setpoint_up && setpoint_reg != 4'hf) ? setpoint_reg + 4'd1 : setpoint_reg;
    assign locked = (state == LOCKED);
    assign cal_fail = (state == CAL_FAIL);

    // Codes and enables that each state drives
    logic bias_next, vco_next;
    always_comb begin
        bias_next   = (state != OFF);
        vco_next    = 1'b0;
        div_run     = 1'b0;
        pump_run    = 1'b0;
        preset_hold = 1'b1;
        icp_next    = icp_default;
        case (state)
            BIAS_WAIT: vco_next = (step == STEP_WAKE);
            AMP_TRIM: vco_next = 1'b1;
            BAND_SEARCH: begin
                vco_next = 1'b1;
                div_run  = (step == STEP_COUNT);
            end
            SETTLE, LOCKED: begin
                vco_next    = 1'b1;
                div_run     = 1'b1;
                pump_run    = 1'b1;
                preset_hold = 1'b0;
                if (boost_timer != 8'd0) icp_next = icp_boost;
            end
            STANDBY: begin
                vco_next    = !standby_s;
                preset_hold = !vtune_held;
            end
            CAL_FAIL: vco_next = 1'b1;
            default: ;
        endcase
    end

    // Bias and oscillator stay on until the pump and the divider have stopped
    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            bias_en <= 1'b0;
            vco_en  <= 1'b0;
        end else begin
            bias_en <= bias_next || cp_en || div_rstb || div_running;
            vco_en  <= vco_next || cp_en || div_rstb || div_running;
        end

    task automatic start_trim();
        state      <= AMP_TRIM;
        refine     <= 1'b0;
        bit_index  <= 3'd5;
        tail       <= 6'd32;
        band       <= 5'd16;
        step       <= STEP_SETTLE;
        timer      <= 11'(TRIM_CYCLES);
    endtask

    task automatic start_search();
        state        <= BAND_SEARCH;
        bit_index    <= 3'd4;
        search_final <= 1'b0;
        best_count   <= '0;
        band         <= 5'd16;
        step         <= STEP_SETTLE;
        timer        <= 11'(BAND_CYCLES);
    endtask

    task automatic start_refine();
        state        <= AMP_TRIM;
        refine       <= 1'b1;
        refine_steps <= 2'd3;
        step         <= STEP_SETTLE;
        timer        <= 11'(TRIM_CYCLES);
    endtask

    task automatic finish_search();
        if (tail_override) start_settle(1'b0);
        else start_refine();
    endtask

    task automatic start_settle(input logic boost);
        state       <= SETTLE;
        lock_timer  <= '0;
        boost_timer <= boost ? boost_reg : 8'd0;
        rail_timer  <= '0;
        timer       <= 11'(TRACK_CYCLES);
        step        <= STEP_SETTLE;
        setpoint_up <= 1'b0;
    endtask

    task automatic reacquire();
        state           <= SETTLE;
        lock_timer      <= '0;
        ready_count     <= '0;
        difference_base <= edge_difference;
    endtask

    task automatic fail();
        state        <= CAL_FAIL;
        band         <= 5'd16;
        tail         <= 6'd32;
        relocking    <= 1'b0;
        relock_timer <= '0;
    endtask

    always_ff @(posedge clk_ref or negedge rst_sync)
        if (!rst_sync) begin
            state           <= OFF;
            step            <= STEP_SETTLE;
            timer           <= '0;
            bit_index       <= '0;
            best_band       <= '0;
            best_count      <= '0;
            search_final    <= 1'b0;
            refine          <= 1'b0;
            amp_at_setpoint <= 1'b0;
            refine_steps    <= '0;
            retries         <= '0;
            lock_timer      <= '0;
            rail_timer      <= '0;
            boost_timer     <= '0;
            boost_trail     <= '0;
            ready_count     <= '0;
            relock_timer    <= '0;
            relocking       <= 1'b0;
            relock_late     <= 1'b0;
            setpoint_up     <= 1'b0;
            band            <= 5'd16;
            tail            <= 6'd32;
            relock_ready    <= 1'b0;
            lol             <= 1'b0;
            lol_flag        <= 1'b0;
            rail_flag       <= 1'b0;
            difference_base <= '0;
            last_count      <= '0;
            vtune_held      <= 1'b0;
            hold_timer      <= '0;
        end else begin
            if (status_clear) begin
                if (pwdata[1]) lol_flag <= 1'b0;
                if (pwdata[3]) rail_flag <= 1'b0;
            end
            if (timer != 11'd0) timer <= timer - 11'd1;
            if (!cp_en) difference_base <= '0;
            // End the boost after its whole count, since an early end leaves the loop a step to settle
            if (boost_timer != 8'd0 && cp_en && (state == SETTLE || state == LOCKED))
                boost_timer <= boost_timer - 8'd1;
            boost_trail <= {boost_trail[1:0], boost_timer != 8'd0};

            // Count consecutive near cycles
            if (!near_held) ready_count <= '0;
            else if (ready_count != 8'hff) ready_count <= ready_count + 8'd1;

            // Time out a relock that has not raised relock_ready
            if (relock_ready || ready_rise) relock_timer <= '0;
            else if (relock_timer != 7'd0) begin
                relock_timer <= relock_timer - 7'd1;
                if (relock_timer == 7'd1) begin
                    lol         <= 1'b1;
                    lol_flag    <= 1'b1;
                    relock_late <= 1'b1;
                end
            end

            // Hold vtune only through a standby and its exit; every other path presets it
            if (state != STANDBY && state != SETTLE && state != LOCKED) vtune_held <= 1'b0;

            if (!enable_s && state != OFF) begin
                state        <= OFF;
                vtune_held   <= 1'b0;
                relock_ready <= 1'b0;
                setpoint_up  <= 1'b0;
                relocking    <= 1'b0;
                relock_late  <= 1'b0;
                relock_timer <= '0;
            end else
                case (state)
                    OFF:
                        if (enable_s) begin
                            state     <= BIAS_WAIT;
                            step      <= STEP_SETTLE;
                            timer     <= 11'(BIAS_CYCLES);
                            retries   <= '0;
                            lol       <= 1'b0;
                            rail_flag <= 1'b0;
                        end

                    // Bias settling, then the oscillator wakes before any branch starts the divider
                    BIAS_WAIT:
                        if (timer == 11'd0 && step != STEP_WAKE) begin
                            step  <= STEP_WAKE;
                            timer <= 11'(WAKE_CYCLES);
                        end else if (timer == 11'd0) begin
                            if (tail_override) begin
                                tail <= tail_reg;
                                if (band_override) begin
                                    band <= band_reg;
                                    start_settle(1'b0);
                                end else
                                    start_search();
                            end else
                                start_trim();
                        end

                    // Binary search at band 16, then three steps of the two-threshold rule at the chosen band
                    AMP_TRIM:
                        if (!refine) begin
                            if (timer == 11'd0) begin
                                if (bit_index == 3'd0) begin
                                    // Every trial low or every trial high leaves no crossing
                                    if (kept_tail == 6'd63 || kept_tail == 6'd0)
                                        fail();
                                    else begin
                                        tail <= kept_tail + 6'd1;
                                        if (band_override) begin
                                            band <= band_reg;
                                            start_refine();
                                        end else
                                            start_search();
                                    end
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                    tail  <= kept_tail | (6'd1 << (bit_index - 3'd1));
                                    timer <= 11'(TRIM_CYCLES);
                                end
                            end
                        end else if (step == STEP_SETTLE && timer == 11'd0) begin
                            amp_at_setpoint <= amp_s;
                            setpoint_up <= 1'b1;
                            step  <= STEP_READ_HIGH;
                            timer <= 11'(READ_CYCLES);
                        end else if (step == STEP_READ_HIGH && timer == 11'd0) begin
                            setpoint_up <= 1'b0;
                            tail <= tracked_tail;
                            refine_steps <= refine_steps - 2'd1;
                            if (refine_steps == 2'd1)
                                start_settle(1'b0);
                            else begin
                                step  <= STEP_SETTLE;
                                timer <= 11'(TRIM_CYCLES);
                            end
                        end

                    // Nearest band: five binary steps, then a window on the other band of the pair
                    BAND_SEARCH:
                        case (step)
                            STEP_SETTLE:
                                if (timer == 11'd0) begin
                                    step  <= STEP_COUNT;
                                    timer <= 11'(WINDOW_CYCLES - 1);
                                end
                            STEP_COUNT:
                                if (timer == 11'd0) begin
                                    step  <= STEP_DRAIN;
                                    timer <= 11'(COUNT_CYCLES);
                                end
                            // The divider stops a cycle after div_rstb, and the counters clear on the falling
                            // edge after that, once the first synchroniser stage has sampled them. The count
                            // is taken from the synchroniser while it still holds that sample.
                            STEP_DRAIN:
                                if (timer == 11'(COUNT_CYCLES - 3))
                                    last_count <= window_count;
                                else if (timer == 11'd0) begin
                                    step  <= STEP_SETTLE;
                                    timer <= 11'(BAND_CYCLES);
                                    if (search_final) begin
                                        band <= chosen_band;
                                        if (chosen_band == 5'd31 && chosen_count > COUNT_TARGET)
                                            fail();
                                        else if (chosen_band == 5'd0 && chosen_count < COUNT_RAISE)
                                            fail();
                                        else
                                            finish_search();
                                    end else if (bit_index != 3'd0) begin
                                        bit_index <= bit_index - 3'd1;
                                        band <= kept_band | (5'd1 << (bit_index - 3'd1));
                                    end else begin
                                        // This band and its neighbour toward the target form the pair
                                        search_final <= 1'b1;
                                        best_band  <= band;
                                        best_count <= last_count;
                                        if (last_count < COUNT_RAISE)
                                            band <= band - 5'd1;
                                        else if (last_count > COUNT_TARGET && band != 5'd31)
                                            band <= band + 5'd1;
                                        else if (last_count <= COUNT_TARGET && band != 5'd0)
                                            band <= band - 5'd1;
                                        else begin
                                            band <= band;
                                            search_final <= 1'b0;
                                            if (band == 5'd31 && last_count > COUNT_TARGET) fail();
                                            else finish_search();
                                        end
                                    end
                                end
                            default: step <= STEP_SETTLE;
                        endcase

                    // Acquisition, and relock after standby
                    SETTLE: begin
                        if (ready_rise) relock_ready <= 1'b1;
                        if (cycle_slip) begin
                            lol <= 1'b1;
                            lol_flag <= 1'b1;
                            relock_ready <= 1'b0;
                            retries <= retries + 2'd1;
                            if (retries == 2'(RETRIES - 1)) fail();
                            else if (recal_en && !band_override) start_search();
                            else reacquire();
                        end else if (!in_lock_range || window_out || !edges_valid || !near_s || !boost_done)
                            lock_timer <= '0;
                        else if (lock_timer + 10'd1 >= lock_cycles) begin
                            state        <= LOCKED;
                            lol          <= 1'b0;
                            retries      <= '0;
                            relock_ready <= !relock_late;
                            relocking    <= 1'b0;
                            timer        <= 11'(TRACK_CYCLES);
                            step         <= STEP_SETTLE;
                        end else
                            lock_timer <= lock_timer + 10'd1;
                        if (standby_s) begin
                            state        <= STANDBY;
                            relock_ready <= 1'b0;
                            setpoint_up  <= 1'b0;
                            timer        <= 11'(WAKE_CYCLES);
                            vtune_held   <= 1'b1;
                            hold_timer   <= $bits(hold_timer)'(HOLD_CYCLES);
                        end
                    end

                    // Tracking trim, loss of lock and the rail flag
                    LOCKED: begin
                        if (window_out) begin
                            if (rail_timer == 9'(RAIL_CYCLES - 1)) rail_flag <= 1'b1;
                            else rail_timer <= rail_timer + 9'd1;
                        end else
                            rail_timer <= '0;

                        if (!tail_override) begin
                            if (step == STEP_SETTLE && timer == 11'd0) begin
                                amp_at_setpoint <= amp_s;
                                setpoint_up <= 1'b1;
                                step  <= STEP_READ_HIGH;
                                timer <= 11'(READ_CYCLES);
                            end else if (step == STEP_READ_HIGH && timer == 11'd0) begin
                                setpoint_up <= 1'b0;
                                tail  <= tracked_tail;
                                step  <= STEP_SETTLE;
                                timer <= 11'(TRACK_CYCLES - READ_CYCLES);
                            end
                        end

                        if (cycle_slip) begin
                            lol          <= 1'b1;
                            lol_flag     <= 1'b1;
                            relock_ready <= 1'b0;
                            setpoint_up  <= 1'b0;
                            if (recal_en && !band_override) start_search();
                            else reacquire();
                        end else if (recal_request) begin
                            relock_ready <= 1'b0;
                            setpoint_up  <= 1'b0;
                            if (band_override) begin
                                band <= band_reg;
                                start_settle(1'b0);
                            end else
                                start_search();
                        end else if (standby_s) begin
                            state        <= STANDBY;
                            relock_ready <= 1'b0;
                            setpoint_up  <= 1'b0;
                            timer        <= 11'(WAKE_CYCLES);
                            vtune_held   <= 1'b1;
                            hold_timer   <= $bits(hold_timer)'(HOLD_CYCLES);
                        end
                    end

                    // Codes held; the oscillator wakes first, then the divider and pump start together
                    // A standby longer than the hold time drops the hold, and vtune goes to the preset
                    // The window comparators are off with the pump, so only the time bounds the drift.
                    STANDBY: begin
                        relocking <= 1'b1;
                        if (hold_timer != '0) hold_timer <= hold_timer - $bits(hold_timer)'(1);
                        if (hold_timer == $bits(hold_timer)'(1)) vtune_held <= 1'b0;
                        if (standby_s) begin
                            timer        <= 11'(WAKE_CYCLES);
                            relock_timer <= 7'(RELOCK_CYCLES);
                            relock_late  <= 1'b0;
                        end else if (timer == 11'd0) begin
                            // The rail flag's exit is a recalibration, timed and reported as a cold start
                            if (rail_flag && !band_override) begin
                                rail_flag    <= 1'b0;
                                relocking    <= 1'b0;
                                relock_timer <= '0;
                                vtune_held   <= 1'b0;
                                start_search();
                            end else
                                start_settle(vtune_held);
                        end
                    end

                    CAL_FAIL:
                        if (recal_request) begin
                            retries <= '0;
                            if (tail_override) begin
                                tail <= tail_reg;
                                start_search();
                            end else
                                start_trim();
                        end

                    default: state <= OFF;
                endcase
        end

endmodule
