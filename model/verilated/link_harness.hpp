// =============================================================================
// link_harness.hpp -- Verilated phy_ctrl closed around the link model
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "link_channel.hpp"
#include "link_clock.hpp"
#include "link_jitter.hpp"
#include "link_receiver.hpp"
#include "link_ring.hpp"
#include "link_sampler.hpp"
#include "link_tables.hpp"

class Vphy_ctrl;
class VerilatedContext;

namespace titratedstrobe {

using DataWord = std::array<std::uint16_t, 8>;

// register map
enum Register : int { reg_ctrl = 0, reg_status, reg_dac, reg_phase, reg_cal_count, reg_lock, reg_errors, reg_timeout };
enum ControlBit : std::uint16_t {
    ctrl_start = 1u << 0,
    ctrl_cal_only = 1u << 1,
    ctrl_hold = 1u << 3,
    ctrl_retrain = 1u << 4
};
enum StatusBit : std::uint16_t { status_retrain_req = 1u << 7, status_cmd_dropped = 1u << 8 };

// S in the LOCK register's span view: a signed 9-bit field of Q1.8 UI,
// sign-extended to 16 bits by the register block
inline double span_register_ui(std::uint16_t view) {
    constexpr int span_bits = 9;
    constexpr double span_scale = 256.0;
    const auto value = static_cast<std::int16_t>(view);
    if (value < -(1 << (span_bits - 1)) || value >= (1 << (span_bits - 1)))
        throw std::runtime_error("LOCK span view " + std::to_string(view) + " is not a sign-extended 9-bit S");
    return value / span_scale;
}

struct LinkStatus {
    bool cal_done, cal_timeout, no_strobe, train_done, train_fail, lock_lost, busy, ctl_clk_stopped;
    bool retrain_req, cmd_dropped;
    bool inj_en, slip_clear;
    int  dac_code, tap, rx_pattern;
};

// One swept setting as the model saw it: decisions on all nine pins after
// the first 16 words of the setting, against the bits sent.
struct SweptSetting {
    int    tap;
    int    code;
    double phase_ui;  // model phase of the sampling edge, modulo 1 UI
    long   decisions;
    long   errors;
};

// The corner's model blocks, kept together so a drift case can swap them.
struct CornerModel {
    explicit CornerModel(const CornerTables& corner_tables)
        : tables(corner_tables), ring(tables), channel(tables.pulse), sampler(tables) {}

    CornerTables tables;
    Ring         ring;
    Channel      channel;
    Sampler      sampler;

    // static sampling phase of a setting against time zero
    double sampling_ui(int tap, int code) const { return ring.phase_at_code_ui(code) + ring.tap_ui(tap); }
};

// ctl_clk and word_clk run at ring/8 (word_clk from the tap, ctl_clk from
// a fixed phase), strobe_div at strobe/32, all in time order. Each ring
// cycle gives one decision per pin from sampler A on the tap edge and one
// from sampler B half a ring cycle later.
class LinkHarness {
public:
    LinkHarness(const CornerTables& tables, int word_offset);
    ~LinkHarness();
    LinkHarness(const LinkHarness&) = delete;
    LinkHarness& operator=(const LinkHarness&) = delete;

    // reset and register bus
    void          reset();
    void          write_register(int address, std::uint16_t value);
    std::uint16_t read_register(int address);
    // two writes on consecutive ctl_clk cycles
    void write_register_twice(int address, std::uint16_t first, std::uint16_t second);

    // time, counted in ctl_clk or strobe_div cycles
    void run_ctl_cycles(long cycles);
    bool run_until(const std::function<bool(const LinkStatus&)>& done, long max_ctl_cycles);
    void run_strobe_div_cycles(long cycles);
    long ctl_cycles() const { return ctl_cycles_; }

    LinkStatus status() const;

    // disturbances
    void stop_strobe() { clock_.set_strobe(false); }
    void stop_ring() { clock_.set_running(false); }
    void scale_ring(double scale) { clock_.set_frequency_scale(scale); }
    // slip_seen driven low from now on, whatever the ring does
    void hold_slip_seen_low() { slip_seen_held_low_ = true; }
    bool slip_seen_driven_high() const { return slip_seen_driven_high_; }
    void slip_ring_cycle();
    void restart_word_clk(int word_offset);
    void use_tables(const CornerTables& tables);
    // sinusoidal and random jitter from the next edge on
    void start_jitter(double sj_ui, double sj_mhz, double rj_ps, unsigned long long seed);

    // far end and host
    void force_prbs7(bool on) { force_prbs7_ = on; }
    void set_write_data(std::function<DataWord()> source) { write_data_ = std::move(source); }
    void on_read_data(std::function<void(const DataWord&)> sink) { read_data_ = std::move(sink); }
    void on_tx_word(std::function<void(const PinWord&)> sink) { tx_word_ = std::move(sink); }

    double now_ps() const { return now_ps_; }

    // victim pin against the sent bits
    void count_victim(long max_bits);
    long victim_bits() const { return victim_bits_; }
    long victim_errors() const { return victim_errors_; }

    const std::vector<SweptSetting>& sweep() const { return sweep_; }
    const CornerModel&               model() const { return *models_.back(); }

private:
    void   step();
    void   ring_edge();
    void   strobe_div_edge();
    void   sample_cycle(const RingClock::Edge& edge);
    void   record(const Receiver::Sample& sample);
    void   toggle_ctl_clk();
    void   toggle_word_clk();
    void   apply_outputs();
    double ui_ps() const { return model().channel.ui_ps(); }

    std::unique_ptr<VerilatedContext>         context_;
    std::unique_ptr<Vphy_ctrl>                top_;
    std::vector<std::unique_ptr<CornerModel>> models_;

    Jitter    jitter_;
    RingClock clock_;
    FarEnd    far_end_;
    Receiver  receiver_;

    // clocks
    RingClock::Edge next_ring_{0.0, 0.0};
    long            ring_cycle_ = 0;
    long            strobe_div_index_ = 0;
    long            ctl_cycles_ = 0;
    double          now_ps_ = 0.0;
    long            strobe_div_cycles_ = 0;

    // word clock and the demux words
    std::deque<std::uint16_t> decisions_;
    bool                      word_running_ = false;
    int                       word_offset_ = 0;
    int                       word_drop_ = 0;
    long                      word_phase_ = 0;

    bool force_prbs7_ = false;
    bool slip_seen_ = false;
    bool slip_seen_held_low_ = false;
    bool slip_seen_driven_high_ = false;

    std::function<DataWord()>               write_data_;
    std::function<void(const DataWord&)>    read_data_;
    std::function<void(const PinWord&)>     tx_word_;

    long victim_bits_ = 0;
    long victim_errors_ = 0;
    long victim_limit_ = 0;

    std::vector<SweptSetting> sweep_;
    long                      setting_decisions_ = 0;
};

// -----------------------------------------------------------------------------
// training from reset
// -----------------------------------------------------------------------------

struct TrainingResult {
    bool   finished = false;  // a flag ended it within the cycle limit
    bool   cal_done = false, cal_timeout = false, no_strobe = false;
    bool   train_done = false, train_fail = false, lock_lost = false;
    int    cal_code = 0, cal_count = 0;  // cal_code is -1 after a RETRAIN, which does not calibrate
    int    lock_low_code = 0, lock_high_code = 0;
    int    tap = 0, code = 0, slip = 0;
    double span_ui = 0.0;  // S of the phase estimate

    double lock_centre_code() const { return (lock_low_code + lock_high_code) / 2.0; }
    double lock_half_width_codes() const { return (lock_high_code - lock_low_code) / 2.0; }

    // p = 0.25 tap + S (d - d_c) / D_L, modulo 1 UI
    double estimated_phase_ui() const;
};

// Reset, CTRL.start, then calibration, lock search, sweep and alignment
// until a flag ends them or max_ctl_cycles pass.
TrainingResult start_and_train(LinkHarness& harness, long max_ctl_cycles);

// A RETRAIN from run, to the end of its alignment.
TrainingResult retrain(LinkHarness& harness, long max_ctl_cycles);

// registers and flags as they stand
TrainingResult read_training(LinkHarness& harness);

// -----------------------------------------------------------------------------
// calibration only
// -----------------------------------------------------------------------------

struct CalibrationResult {
    bool   finished = false;  // a flag ended it within the cycle limit
    bool   cal_done = false, cal_timeout = false, no_strobe = false;
    int    cal_code = 0;      // on the DAC when calibration ended
    int    cal_count = 0;
    double cal_f_model_mhz = 0.0;
};

// Reset, CTRL.start with calibrate-only, then calibration against the
// free-running ring at f(code) and the strobe, injection off, until a flag
// ends it or max_ctl_cycles pass. Reads only the corner and f(code) tables.
CalibrationResult start_and_calibrate(const CornerTables& tables, long max_ctl_cycles);

}  // namespace titratedstrobe
