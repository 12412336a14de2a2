// =============================================================================
// link_harness.cpp -- Verilated phy_ctrl closed around the link model
// =============================================================================
#include "link_harness.hpp"

#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vphy_ctrl.h"
#include "phase.hpp"
#include "verilated.h"

namespace titratedstrobe {

namespace {

constexpr int  group_bits = 8;
constexpr int  word_bits = 16;
constexpr int  ring_cycles_a_toggle = 4;  // ctl_clk and word_clk are ring/8
constexpr int  strobe_cycles_a_toggle = 16;  // strobe_div is strobe/32
constexpr long setting_settle_decisions = 16 * word_bits;
constexpr int  reset_cycles = 8;

void put_bits(WData* words, int lsb, int width, std::uint32_t value) {
    for (int i = 0; i < width; ++i) {
        const int bit = lsb + i;
        const WData mask = WData{1} << (bit % 32);
        if ((value >> i) & 1u) words[bit / 32] |= mask;
        else words[bit / 32] &= ~mask;
    }
}

std::uint32_t get_bits(const WData* words, int lsb, int width) {
    std::uint32_t value = 0;
    for (int i = 0; i < width; ++i) {
        const int bit = lsb + i;
        value |= static_cast<std::uint32_t>((words[bit / 32] >> (bit % 32)) & 1u) << i;
    }
    return value;
}

std::vector<std::unique_ptr<CornerModel>> first_model(const CornerTables& tables) {
    std::vector<std::unique_ptr<CornerModel>> models;
    models.push_back(std::make_unique<CornerModel>(tables));
    return models;
}

}  // namespace

LinkHarness::LinkHarness(const CornerTables& tables, int word_offset)
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vphy_ctrl>(context_.get())),
      models_(first_model(tables)),
      jitter_(Jitter::none()),
      clock_(models_.back()->ring, jitter_),
      far_end_(models_.back()->channel.ui_ps(), jitter_),
      receiver_(models_.back()->channel, models_.back()->sampler),
      word_offset_(word_offset & (word_bits - 1)),
      word_drop_(word_offset & (word_bits - 1)) {
    top_->rst_n = 0;
    top_->ctl_clk = 0;
    top_->word_clk = 0;
    top_->strobe_div = 0;
    top_->slip_seen = 0;
    top_->we = 0;
    top_->addr = 0;
    top_->wdata = 0;
    top_->eval();
    apply_outputs();
    next_ring_ = clock_.next_edge();
}

LinkHarness::~LinkHarness() { top_->final(); }

// -----------------------------------------------------------------------------
// reset and bus
// -----------------------------------------------------------------------------

void LinkHarness::reset() {
    top_->rst_n = 0;
    top_->eval();
    if (clock_.running()) run_ctl_cycles(reset_cycles);
    top_->rst_n = 1;
    top_->eval();
    if (clock_.running()) run_ctl_cycles(reset_cycles);
}

void LinkHarness::write_register(int address, std::uint16_t value) {
    top_->addr = static_cast<CData>(address);
    top_->wdata = value;
    top_->we = 1;
    run_ctl_cycles(1);
    top_->we = 0;
    run_ctl_cycles(1);
}

void LinkHarness::write_register_twice(int address, std::uint16_t first, std::uint16_t second) {
    top_->addr = static_cast<CData>(address);
    top_->wdata = first;
    top_->we = 1;
    run_ctl_cycles(1);
    top_->wdata = second;
    run_ctl_cycles(1);
    top_->we = 0;
    run_ctl_cycles(1);
}

std::uint16_t LinkHarness::read_register(int address) {
    top_->addr = static_cast<CData>(address);
    run_ctl_cycles(1);
    return top_->rdata;
}

LinkStatus LinkHarness::status() const {
    LinkStatus s;
    s.cal_done = top_->cal_done;
    s.cal_timeout = top_->cal_timeout;
    s.no_strobe = top_->no_strobe;
    s.train_done = top_->train_done;
    s.train_fail = top_->train_fail;
    s.lock_lost = top_->lock_lost;
    s.busy = top_->busy;
    s.retrain_req = top_->retrain_req;
    s.cmd_dropped = top_->cmd_dropped;
    s.ctl_clk_stopped = top_->ctl_clk_stopped;
    s.inj_en = top_->inj_en;
    s.slip_clear = top_->slip_clear;
    s.dac_code = top_->dac_code;
    s.tap = top_->tap;
    s.rx_pattern = top_->rx_pattern;
    return s;
}

// -----------------------------------------------------------------------------
// time
// -----------------------------------------------------------------------------

void LinkHarness::run_ctl_cycles(long cycles) {
    if (!clock_.running()) throw std::logic_error("ctl_clk cycles asked of a stopped ring");
    const long target = ctl_cycles_ + cycles;
    while (ctl_cycles_ < target) step();
}

bool LinkHarness::run_until(const std::function<bool(const LinkStatus&)>& done, long max_ctl_cycles) {
    for (long cycle = 0; cycle < max_ctl_cycles; ++cycle) {
        run_ctl_cycles(1);
        if (done(status())) return true;
    }
    return false;
}

void LinkHarness::run_strobe_div_cycles(long cycles) {
    if (!clock_.strobe_running()) throw std::logic_error("strobe_div cycles asked of a stopped strobe");
    const long target = strobe_div_cycles_ + cycles;
    while (strobe_div_cycles_ < target) step();
}

void LinkHarness::step() {
    constexpr double never = std::numeric_limits<double>::infinity();
    const double ring_ps = clock_.running() ? next_ring_.time_ps : never;
    const double strobe_ps =
        clock_.strobe_running() ? clock_.strobe_edge_ps(strobe_cycles_a_toggle * strobe_div_index_) : never;
    if (ring_ps == never && strobe_ps == never) throw std::logic_error("neither the ring nor the strobe runs");
    now_ps_ = std::min(ring_ps, strobe_ps);
    if (ring_ps <= strobe_ps) ring_edge();
    else strobe_div_edge();
}

void LinkHarness::strobe_div_edge() {
    top_->strobe_div = !top_->strobe_div;
    top_->eval();
    if (top_->strobe_div) ++strobe_div_cycles_;
    ++strobe_div_index_;
}

void LinkHarness::ring_edge() {
    sample_cycle(next_ring_);

    if (!word_running_ && decisions_.size() >= static_cast<std::size_t>(group_bits + word_drop_)) {
        decisions_.erase(decisions_.begin(), decisions_.begin() + word_drop_);
        word_drop_ = 0;
        word_running_ = true;
        word_phase_ = ring_cycle_ % ring_cycles_a_toggle;
    }
    if (ring_cycle_ % ring_cycles_a_toggle == 0) toggle_ctl_clk();
    if (word_running_ && ring_cycle_ % ring_cycles_a_toggle == word_phase_) toggle_word_clk();
    ++ring_cycle_;

    apply_outputs();
    next_ring_ = clock_.next_edge();
}

// -----------------------------------------------------------------------------
// clocks into the logic
// -----------------------------------------------------------------------------

void LinkHarness::toggle_ctl_clk() {
    top_->slip_seen = slip_seen_ && !slip_seen_held_low_;
    slip_seen_driven_high_ |= top_->slip_seen != 0;
    top_->ctl_clk = !top_->ctl_clk;
    top_->eval();
    if (top_->ctl_clk) {
        ++ctl_cycles_;
        if (top_->slip_clear) slip_seen_ = false;
    }
}

void LinkHarness::toggle_word_clk() {
    const bool rising = !top_->word_clk;
    for (int bit = 0; bit < group_bits; ++bit) {
        const std::uint16_t decision = decisions_.front();
        decisions_.pop_front();
        for (int pin = 0; pin < pins; ++pin) put_bits(top_->rx_bits.data(), pin * group_bits + bit, 1, (decision >> pin) & 1u);
    }
    if (rising && write_data_) {
        const DataWord data = write_data_();
        for (int lane = 0; lane < 8; ++lane) put_bits(top_->wr_data.data(), lane * word_bits, word_bits, data[lane]);
    }

    top_->word_clk = rising;
    top_->eval();
    if (!rising) return;

    PinWord sent;
    for (int pin = 0; pin < pins; ++pin)
        sent[pin] = static_cast<std::uint16_t>(get_bits(top_->tx_word.data(), pin * word_bits, word_bits));
    far_end_.push_loop_back(sent);
    if (tx_word_) tx_word_(sent);
    if (read_data_) {
        DataWord data;
        for (int lane = 0; lane < 8; ++lane)
            data[lane] = static_cast<std::uint16_t>(get_bits(top_->rd_data.data(), lane * word_bits, word_bits));
        read_data_(data);
    }
}

void LinkHarness::apply_outputs() {
    clock_.set_code(top_->dac_code);
    clock_.set_injection(top_->inj_en);

    static constexpr FarEnd::Mode modes[4] = {FarEnd::Mode::loop_back, FarEnd::Mode::prbs7, FarEnd::Mode::align,
                                              FarEnd::Mode::loop_back};
    far_end_.set_mode(force_prbs7_ ? FarEnd::Mode::prbs7 : modes[top_->rx_pattern & 3]);

    // the slip detector toggles whenever the ring slides against the strobe
    if (clock_.state() == RingClock::State::free_running || clock_.state() == RingClock::State::beating)
        slip_seen_ = true;
}

// -----------------------------------------------------------------------------
// samplers
// -----------------------------------------------------------------------------

// The logic reads rx_bits only in training (PRBS7 or alignment word asked
// of the far end) and in run. Before that, with injection off or during the
// lock search, the samplers are not evaluated and the pins read 0, unless
// the victim is being counted.
void LinkHarness::sample_cycle(const RingClock::Edge& edge) {
    const bool counting = victim_bits_ < victim_limit_;
    const bool read = counting || (top_->inj_en && (top_->rx_pattern != 0 || top_->train_done || force_prbs7_));
    if (!read) {
        decisions_.insert(decisions_.end(), 2, 0);
        return;
    }
    const double a_ps = edge.time_ps + model().ring.tap_ui(top_->tap) * ui_ps();
    const double instants_ps[2] = {a_ps, a_ps + edge.period_ps / 2.0};
    for (double nominal_ps : instants_ps) {
        const double t_ps = nominal_ps + jitter_.strobe_rj_ps();
        const long intended = model().channel.bit_at(nominal_ps - jitter_.theta_ui(nominal_ps) * ui_ps());
        const Receiver::Sample sample = receiver_.sample(t_ps, intended, far_end_);
        decisions_.push_back(sample.bits);
        record(sample);
    }
}

void LinkHarness::record(const Receiver::Sample& sample) {
    if (victim_bits_ < victim_limit_) {
        ++victim_bits_;
        victim_errors_ += sample.errors & 1u;
    }

    if (force_prbs7_ || top_->rx_pattern != 1 || top_->train_done) return;
    const int tap = top_->tap;
    const int code = top_->dac_code;
    if (sweep_.empty() || sweep_.back().tap != tap || sweep_.back().code != code) {
        sweep_.push_back({tap, code, wrap_phase(model().sampling_ui(tap, code), 1.0), 0, 0});
        setting_decisions_ = 0;
    }
    if (++setting_decisions_ <= setting_settle_decisions) return;
    ++sweep_.back().decisions;
    sweep_.back().errors += sample.errors != 0;
}

// -----------------------------------------------------------------------------
// disturbances
// -----------------------------------------------------------------------------

void LinkHarness::slip_ring_cycle() {
    clock_.slip_cycle();
    slip_seen_ = true;
}

void LinkHarness::restart_word_clk(int word_offset) {
    word_offset &= word_bits - 1;
    word_running_ = false;
    word_drop_ = (word_offset - word_offset_ + word_bits) % word_bits;
    word_offset_ = word_offset;
}

void LinkHarness::use_tables(const CornerTables& tables) {
    models_.push_back(std::make_unique<CornerModel>(tables));
    clock_.use_ring(models_.back()->ring);
    receiver_.use(models_.back()->channel, models_.back()->sampler);
}

void LinkHarness::start_jitter(double sj_ui, double sj_mhz, double rj_ps, unsigned long long seed) {
    jitter_ = Jitter(sj_ui, sj_mhz, rj_ps, seed, now_ps_);
}

void LinkHarness::count_victim(long max_bits) {
    victim_bits_ = 0;
    victim_errors_ = 0;
    victim_limit_ = max_bits;
}

// -----------------------------------------------------------------------------
// training from reset
// -----------------------------------------------------------------------------

namespace {

constexpr std::uint16_t ctrl_lock_span = 1u << 5;

bool training_over(const LinkStatus& s) { return s.train_done || s.train_fail || s.cal_timeout || s.no_strobe; }

}  // namespace

double TrainingResult::estimated_phase_ui() const {
    const double half_width = lock_half_width_codes();
    const double detune = half_width > 0.0 ? (code - lock_centre_code()) / half_width : 0.0;
    return wrap_phase(0.25 * tap + span_ui * detune, 1.0);
}

TrainingResult read_training(LinkHarness& harness) {
    const LinkStatus s = harness.status();
    TrainingResult result;
    result.finished = training_over(s);
    result.cal_done = s.cal_done;
    result.cal_timeout = s.cal_timeout;
    result.no_strobe = s.no_strobe;
    result.train_done = s.train_done;
    result.train_fail = s.train_fail;
    result.lock_lost = s.lock_lost;
    result.cal_count = harness.read_register(reg_cal_count) & 0x1fff;

    const std::uint16_t lock = harness.read_register(reg_lock);
    result.lock_low_code = lock & 0x7f;
    result.lock_high_code = (lock >> 8) & 0x7f;

    const std::uint16_t phase = harness.read_register(reg_phase);
    result.tap = phase & 0x3;
    result.code = (phase >> 4) & 0x7f;
    result.slip = (phase >> 12) & 0xf;
    return result;
}

namespace {

TrainingResult finish(LinkHarness& harness, bool finished, int cal_code) {
    TrainingResult result = read_training(harness);
    result.finished = finished;
    result.cal_code = cal_code;

    // S is read through the LOCK register's span view
    harness.write_register(reg_ctrl, ctrl_lock_span);
    result.span_ui = span_register_ui(harness.read_register(reg_lock));
    harness.write_register(reg_ctrl, 0);
    return result;
}

}  // namespace

TrainingResult start_and_train(LinkHarness& harness, long max_ctl_cycles) {
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start);

    int cal_code = 0;
    const long start = harness.ctl_cycles();
    const bool calibrated = harness.run_until(
        [](const LinkStatus& s) { return s.cal_done || training_over(s); }, max_ctl_cycles);
    cal_code = harness.status().dac_code;
    const bool finished =
        calibrated && harness.run_until(training_over, max_ctl_cycles - (harness.ctl_cycles() - start));
    return finish(harness, finished, cal_code);
}

TrainingResult retrain(LinkHarness& harness, long max_ctl_cycles) {
    harness.write_register(reg_ctrl, ctrl_retrain);
    const bool finished = harness.run_until(training_over, max_ctl_cycles);
    return finish(harness, finished, -1);
}

// -----------------------------------------------------------------------------
// calibration only
// -----------------------------------------------------------------------------

namespace {

// The logic clocked by the free-running ring alone, in the same time order
// as LinkHarness: ctl_clk and word_clk at f(code)/8, strobe_div at strobe/32.
// Injection stays off through calibration, so no lock, phase, pulse or
// sampler table is needed and the pins read 0.
class FreeRunningLogic {
public:
    explicit FreeRunningLogic(const CornerTables& tables)
        : context_(std::make_unique<VerilatedContext>()),
          top_(std::make_unique<Vphy_ctrl>(context_.get())),
          free_mhz_(tables.ring_f_mhz.code, tables.ring_f_mhz.value),
          folder_(tables.folder),
          strobe_period_ps_(1e6 / tables.f_strobe_mhz) {
        top_->rst_n = 0;
        top_->ctl_clk = 0;
        top_->word_clk = 0;
        top_->strobe_div = 0;
        top_->slip_seen = 0;
        top_->we = 0;
        top_->addr = 0;
        top_->wdata = 0;
        top_->eval();
        next_ring_ps_ = ring_period_ps();
    }
    ~FreeRunningLogic() { top_->final(); }
    FreeRunningLogic(const FreeRunningLogic&) = delete;
    FreeRunningLogic& operator=(const FreeRunningLogic&) = delete;

    double free_mhz(int code) const { return free_mhz_(code); }
    const Vphy_ctrl& top() const { return *top_; }

    void reset() {
        top_->rst_n = 0;
        top_->eval();
        run_ctl_cycles(reset_cycles);
        top_->rst_n = 1;
        top_->eval();
        run_ctl_cycles(reset_cycles);
    }

    void write_register(int address, std::uint16_t value) {
        top_->addr = static_cast<CData>(address);
        top_->wdata = value;
        top_->we = 1;
        run_ctl_cycles(1);
        top_->we = 0;
        run_ctl_cycles(1);
    }

    std::uint16_t read_register(int address) {
        top_->addr = static_cast<CData>(address);
        run_ctl_cycles(1);
        return top_->rdata;
    }

    void run_ctl_cycles(long cycles) {
        const long target = ctl_cycles_ + cycles;
        while (ctl_cycles_ < target) step();
    }

    bool run_until_calibrated(long max_ctl_cycles) {
        for (long cycle = 0; cycle < max_ctl_cycles; ++cycle) {
            run_ctl_cycles(1);
            if (top_->cal_done || top_->cal_timeout || top_->no_strobe) return true;
        }
        return false;
    }

private:
    double ring_period_ps() const {
        const double f_mhz = free_mhz_(top_->dac_code);
        if (!(f_mhz > 0.0))
            throw TableError(folder_ + "/ring_fcode.txt: fitted f(code) is not positive at code " +
                             std::to_string(top_->dac_code));
        return 1e6 / f_mhz;
    }

    // ring edge first on a tie, as in LinkHarness
    void step() {
        const double strobe_ps = strobe_period_ps_ * strobe_cycles_a_toggle * static_cast<double>(strobe_div_index_);
        if (next_ring_ps_ <= strobe_ps) ring_edge();
        else strobe_div_edge();
    }

    void strobe_div_edge() {
        top_->strobe_div = !top_->strobe_div;
        top_->eval();
        ++strobe_div_index_;
    }

    void ring_edge() {
        if (ring_cycle_ % ring_cycles_a_toggle == 0) {
            top_->ctl_clk = !top_->ctl_clk;
            top_->eval();
            if (top_->ctl_clk) ++ctl_cycles_;
        }
        if (ring_cycle_ % ring_cycles_a_toggle == ring_cycles_a_toggle / 2) {
            top_->word_clk = !top_->word_clk;
            top_->eval();
        }
        ++ring_cycle_;
        next_ring_ps_ += ring_period_ps();
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vphy_ctrl>        top_;
    MonotoneCurve                     free_mhz_;
    std::string                       folder_;
    double                            strobe_period_ps_;

    double next_ring_ps_ = 0.0;
    long   ring_cycle_ = 0;
    long   strobe_div_index_ = 0;
    long   ctl_cycles_ = 0;
};

}  // namespace

CalibrationResult start_and_calibrate(const CornerTables& tables, long max_ctl_cycles) {
    FreeRunningLogic logic(tables);
    logic.reset();
    logic.write_register(reg_ctrl, ctrl_start | ctrl_cal_only);

    CalibrationResult result;
    result.finished = logic.run_until_calibrated(max_ctl_cycles);
    result.cal_done = logic.top().cal_done;
    result.cal_timeout = logic.top().cal_timeout;
    result.no_strobe = logic.top().no_strobe;
    result.cal_code = logic.top().dac_code;
    result.cal_count = logic.read_register(reg_cal_count) & 0x1fff;
    result.cal_f_model_mhz = logic.free_mhz(result.cal_code);
    return result;
}

}  // namespace titratedstrobe
