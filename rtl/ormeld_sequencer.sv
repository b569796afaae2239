// Start-up sequencer

module ormeld_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        ctrl_write,
    input  logic        next_enable,
    input  logic        next_n_sel,
    input  logic        next_override,
    input  logic        band_code_write,
    input  logic        enable,
    input  logic        n_sel,
    input  logic        override,
    input  logic        auto_relock,
    input  logic [2:0]  band_setting,
    input  logic [4:0]  code_setting,

    output logic        count_start,
    output logic        count_long,
    output logic        count_abort,
    input  logic        count_done,
    input  logic [15:0] count,

    input  logic        quiet,
    input  logic        loss,
    input  logic        selftest_busy,
    output logic        detect_on,
    output logic        watch_on,

    output logic [2:0]  band,
    output logic [4:0]  code,
    output logic [1:0]  swallow,
    output logic        force_mid,
    output logic        cal_up,
    output logic        cal_dn,
    output logic        pfd_en,
    output logic        lock,

    output logic        band_found,
    output logic        code_found,
    output logic        starting,
    output logic        busy,
    output logic        no_band,
    output logic        cal_fail,
    output logic        loss_of_lock
);

    // Phase lengths in logic cycles
    localparam logic [7:0] START_CYCLES = 8'd200;
    localparam logic [7:0] BAND_SETTLE = 8'd16;
    localparam logic [7:0] GAIN_SETTLE = 8'd200;

    // fb is 200 MHz at the target for either N, so a 2 us gate counts 400
    localparam logic [15:0] SEARCH_TARGET = 16'd400;

    // One band step at the target is about 7.1 counts at N = 31 and 6.9 at N = 32, and the
    // bank steps grow by 10 % at the slow corner. Beyond 8 counts no band reaches the target.
    localparam logic [15:0] NO_BAND_WINDOW = 16'd8;

    localparam logic [4:0] CAL_CODE = 5'd14;

    typedef enum logic [3:0] {
        IDLE,
        OVERRIDE_ENTRY,
        CLOSE_LOOP,
        START,
        SEARCH_SETTLE,
        SEARCH_COUNT,
        SEARCH_CHECK,
        GAIN_DN_SETTLE,
        GAIN_DN_COUNT,
        GAIN_UP_SETTLE,
        GAIN_UP_COUNT,
        CODE_CALC,
        ACQUIRE,
        LOCKED,
        LOST,
        NO_BAND_HALT
    } state_t;

    state_t state;
    logic [7:0] timer;
    logic override_mode;
    logic [1:0] search_bit;
    logic last_trial;
    logic [2:0] band_kept;
    logic [2:0] best_band;
    logic [15:0] best_error;
    logic best_valid;
    logic [15:0] count_minus;
    logic [15:0] count_plus;
    logic calc_start;
    logic calc_done;
    logic [4:0] calc_code;
    logic calc_fail;
    logic [15:0] count_error;
    logic trial_kept;
    logic [2:0] kept_after;
    logic stop;
    logic restart;
    logic direct_entry;

    ormeld_code_calc code_calc (
        .clk(clk),
        .rst_n(rst_n),
        .start(calc_start),
        .n_sel(n_sel),
        .count_minus(count_minus),
        .count_plus(count_plus),
        .done(calc_done),
        .code(calc_code),
        .cal_fail(calc_fail)
    );

    // Decode register writes that stop or restart the sequence
    always_comb begin
        stop = ctrl_write && !next_enable;
        restart = 1'b0;
        direct_entry = 1'b0;
        if (ctrl_write && next_enable) begin
            if (state == IDLE)
                direct_entry = next_override;
            if (state == IDLE)
                restart = !next_override;
            else if (next_n_sel != n_sel || next_override != override
                     || state == LOST || state == NO_BAND_HALT)
                restart = 1'b1;
        end else if (band_code_write && enable && override && state != IDLE) begin
            restart = 1'b1;
        end
    end

    // Judge a band trial
    assign count_error = count >= SEARCH_TARGET ? count - SEARCH_TARGET : SEARCH_TARGET - count;
    assign trial_kept = count < SEARCH_TARGET;
    assign kept_after = trial_kept ? band : band_kept;

    assign count_abort = stop || restart;
    assign detect_on = state == ACQUIRE || state == LOCKED;
    assign watch_on = lock && !selftest_busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            override_mode <= 1'b0;
            search_bit <= '0;
            last_trial <= 1'b0;
            band_kept <= '0;
            best_band <= '0;
            best_error <= '0;
            best_valid <= 1'b0;
            count_minus <= '0;
            count_plus <= '0;
            calc_start <= 1'b0;
            count_start <= 1'b0;
            count_long <= 1'b0;
            band <= '0;
            code <= CAL_CODE;
            swallow <= 2'b01;
            force_mid <= 1'b0;
            cal_up <= 1'b0;
            cal_dn <= 1'b0;
            pfd_en <= 1'b0;
            lock <= 1'b0;
            band_found <= 1'b0;
            code_found <= 1'b0;
            starting <= 1'b0;
            busy <= 1'b0;
            no_band <= 1'b0;
            cal_fail <= 1'b0;
            loss_of_lock <= 1'b0;
        end else begin
            calc_start <= 1'b0;
            count_start <= 1'b0;
            band_found <= 1'b0;
            code_found <= 1'b0;
            starting <= 1'b0;

            if (stop) begin
                // Open the loop and hold vctrl where it is
                state <= IDLE;
                force_mid <= 1'b0;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
                pfd_en <= 1'b0;
                lock <= 1'b0;
                busy <= 1'b0;
            end else if (restart) begin
                // Drop lock and force vctrl in the same cycle as the write
                state <= START;
                timer <= START_CYCLES - 8'd1;
                force_mid <= 1'b1;
                cal_up <= 1'b0;
                cal_dn <= 1'b0;
                pfd_en <= 1'b0;
                lock <= 1'b0;
                busy <= 1'b1;
                starting <= 1'b1;
                no_band <= 1'b0;
                cal_fail <= 1'b0;
                loss_of_lock <= 1'b0;
            end else if (direct_entry) begin
                state <= OVERRIDE_ENTRY;
                busy <= 1'b1;
                starting <= 1'b1;
                no_band <= 1'b0;
                cal_fail <= 1'b0;
                loss_of_lock <= 1'b0;
            end else begin
                case (state)
                    IDLE: ;

                    // Apply the settings at once, with the loop open and vctrl untouched
                    OVERRIDE_ENTRY: begin
                        override_mode <= 1'b1;
                        band <= band_setting;
                        code <= code_setting;
                        swallow <= n_sel ? 2'b10 : 2'b01;
                        state <= CLOSE_LOOP;
                    end

                    // Settle with vctrl at Vmid, then pass N and the settings while forced
                    START: begin
                        if (timer == START_CYCLES - 8'd2) begin
                            override_mode <= override;
                            swallow <= n_sel ? 2'b10 : 2'b01;
                            if (override) begin
                                band <= band_setting;
                                code <= code_setting;
                            end else begin
                                code <= CAL_CODE;
                            end
                        end
                        if (timer == 0) begin
                            if (override_mode) begin
                                state <= CLOSE_LOOP;
                            end else begin
                                search_bit <= 2'd2;
                                last_trial <= 1'b0;
                                band_kept <= '0;
                                best_valid <= 1'b0;
                                band <= 3'b100;
                                timer <= BAND_SETTLE - 8'd1;
                                state <= SEARCH_SETTLE;
                            end
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end

                    // Search the band code bit by bit, keeping the nearest count
                    SEARCH_SETTLE: begin
                        if (timer == 0) begin
                            count_start <= 1'b1;
                            count_long <= 1'b0;
                            state <= SEARCH_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    SEARCH_COUNT: begin
                        if (count_done) begin
                            if (!best_valid || count_error < best_error
                                || (count_error == best_error && band < best_band)) begin
                                best_band <= band;
                                best_error <= count_error;
                                best_valid <= 1'b1;
                            end
                            band_kept <= kept_after;
                            timer <= BAND_SETTLE - 8'd1;
                            if (search_bit != 0 && !last_trial) begin
                                search_bit <= search_bit - 2'd1;
                                band <= kept_after | (3'b001 << (search_bit - 2'd1));
                                state <= SEARCH_SETTLE;
                            end else if (kept_after == 0 && !last_trial) begin
                                // No trial was kept, so band 0 has not been counted yet
                                last_trial <= 1'b1;
                                band <= '0;
                                state <= SEARCH_SETTLE;
                            end else begin
                                state <= SEARCH_CHECK;
                            end
                        end
                    end
                    SEARCH_CHECK: begin
                        band <= best_band;
                        band_found <= 1'b1;
                        // Stop with vctrl at Vmid and the PFD off, because no band can reach the target
                        if (best_error > NO_BAND_WINDOW) begin
                            no_band <= 1'b1;
                            busy <= 1'b0;
                            state <= NO_BAND_HALT;
                        end else begin
                            cal_dn <= 1'b1;
                            timer <= GAIN_SETTLE - 8'd1;
                            state <= GAIN_DN_SETTLE;
                        end
                    end

                    // Count below and above Vmid
                    GAIN_DN_SETTLE: begin
                        if (timer == 0) begin
                            count_start <= 1'b1;
                            count_long <= 1'b1;
                            state <= GAIN_DN_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    GAIN_DN_COUNT: begin
                        if (count_done) begin
                            count_minus <= count;
                            cal_dn <= 1'b0;
                            cal_up <= 1'b1;
                            timer <= GAIN_SETTLE - 8'd1;
                            state <= GAIN_UP_SETTLE;
                        end
                    end
                    GAIN_UP_SETTLE: begin
                        if (timer == 0) begin
                            count_start <= 1'b1;
                            count_long <= 1'b1;
                            state <= GAIN_UP_COUNT;
                        end else begin
                            timer <= timer - 8'd1;
                        end
                    end
                    GAIN_UP_COUNT: begin
                        if (count_done) begin
                            count_plus <= count;
                            cal_up <= 1'b0;
                            calc_start <= 1'b1;
                            state <= CODE_CALC;
                        end
                    end
                    CODE_CALC: begin
                        if (calc_done) begin
                            code <= calc_code;
                            cal_fail <= calc_fail;
                            code_found <= 1'b1;
                            state <= CLOSE_LOOP;
                        end
                    end

                    // Release vctrl and enable the PFD a cycle after the last setting changed
                    CLOSE_LOOP: begin
                        force_mid <= 1'b0;
                        pfd_en <= 1'b1;
                        state <= ACQUIRE;
                    end

                    // Wait for 64 flag-free reference cycles
                    ACQUIRE: begin
                        if (quiet) begin
                            lock <= 1'b1;
                            busy <= 1'b0;
                            state <= LOCKED;
                        end
                    end
                    // Restart or stay down after four flagged windows
                    LOCKED: begin
                        if (loss) begin
                            lock <= 1'b0;
                            loss_of_lock <= 1'b1;
                            if (auto_relock) begin
                                state <= START;
                                timer <= START_CYCLES - 8'd1;
                                force_mid <= 1'b1;
                                pfd_en <= 1'b0;
                                busy <= 1'b1;
                                starting <= 1'b1;
                                no_band <= 1'b0;
                                cal_fail <= 1'b0;
                            end else begin
                                state <= LOST;
                            end
                        end
                    end

                    // Keep the loop closed with lock low until auto_relock is set
                    LOST: begin
                        if (auto_relock) begin
                            state <= START;
                            timer <= START_CYCLES - 8'd1;
                            force_mid <= 1'b1;
                            pfd_en <= 1'b0;
                            busy <= 1'b1;
                            starting <= 1'b1;
                            no_band <= 1'b0;
                            cal_fail <= 1'b0;
                        end
                    end

                    NO_BAND_HALT: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
