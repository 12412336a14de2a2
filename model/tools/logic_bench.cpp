// =============================================================================
// logic_bench.cpp -- fixed cases of the logic closed around the model
// =============================================================================
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <limits>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "link_eye.hpp"
#include "link_harness.hpp"
#include "tool.hpp"

using namespace titratedstrobe;

namespace {

const char* usage = "logic_bench [--detail 1] [--case NAME]";
bool        print_detail = false;

// -----------------------------------------------------------------------------
// synthetic corners
// -----------------------------------------------------------------------------

constexpr double strobe_mhz = 600.0;
constexpr double ui_ps = 1e6 / strobe_mhz / 2.0;
constexpr double span_ui = -90.0 / 256.0;  // S at its reset value
constexpr long   training_limit_ctl_cycles = 600000;
constexpr double centring_limit_ui = 0.04;
constexpr double calibration_limit = 0.01;

struct SyntheticCorner {
    double f_code0_mhz = 350.0;   // linear f(code)
    double f_code127_mhz = 1000.0;
    int    lock_low_code = 32;
    int    lock_high_code = 66;
    double centre_estimate_ui = 0.375;  // true window centre in the logic's phase estimate
    double setup_ps = 30.0;
    double hold_ps = 30.0;
};

// 0.9 V bit through a 60 ps ramp and a first-order RC of UI/2, no crosstalk
PulseTable synthetic_pulse() {
    constexpr double tau_ps = ui_ps / 2.0;
    constexpr double ramp_ps = 60.0;
    constexpr double delay_ps = 150.0;
    constexpr double amplitude_v = 0.9;
    constexpr double step_ps = 5.0;
    auto ramp_response = [&](double t_ps) {
        return t_ps > 0.0 ? (t_ps - tau_ps * (1.0 - std::exp(-t_ps / tau_ps))) / ramp_ps : 0.0;
    };
    auto step_response = [&](double t_ps) { return ramp_response(t_ps) - ramp_response(t_ps - ramp_ps); };

    PulseTable pulse;
    pulse.ui_ps = ui_ps;
    pulse.step_ps = step_ps;
    pulse.v_low = 0.02;
    pulse.v_high = 0.92;
    pulse.vref_v = 0.47;
    pulse.t_first_ps = 0.0;
    for (double t_ps = 0.0; t_ps <= 8.0 * ui_ps; t_ps += step_ps) {
        pulse.victim_v.push_back(amplitude_v *
                                 (step_response(t_ps - delay_ps) - step_response(t_ps - delay_ps - ui_ps)));
        pulse.xtalk_a_v.push_back(0.0);
        pulse.xtalk_b_v.push_back(0.0);
    }
    return pulse;
}

// Tables whose locked phase follows the logic's own straight line, placed so
// that the passing window's centre sits at centre_estimate_ui in the logic's
// estimate. Returns the window centre against time zero in window_centre_ui.
CornerTables synthetic_tables(const SyntheticCorner& corner, double& window_centre_ui) {
    CornerTables tables;
    tables.folder = "synthetic";
    tables.vdd_v = 1.8;
    tables.temp_c = 27.0;

    for (int code = 0; code <= 127; code = code == 120 ? 127 : code + 8) {
        tables.ring_f_mhz.code.push_back(code);
        tables.ring_f_mhz.value.push_back(corner.f_code0_mhz +
                                          (corner.f_code127_mhz - corner.f_code0_mhz) * code / 127.0);
    }
    tables.f_strobe_mhz = strobe_mhz;
    tables.lock_low_code = corner.lock_low_code;
    tables.lock_high_code = corner.lock_high_code;
    for (int tap = 0; tap < 4; ++tap) tables.tap_offset_ui[tap] = 0.25 * tap;

    tables.pulse = synthetic_pulse();
    tables.offset_mv = 0.0;
    tables.setup_ps = corner.setup_ps;
    tables.hold_ps = corner.hold_ps;

    const Channel channel(tables.pulse);
    const Sampler sampler(tables);
    const Eye eye = victim_eye(channel, sampler, 2048);
    window_centre_ui = sampling_margins(eye, sampler, ui_ps, 0.0).window_centre_ui;

    // seven rows across the lock range, phase rising with code
    const double centre_code = (corner.lock_low_code + corner.lock_high_code) / 2.0;
    const double half_width = (corner.lock_high_code - corner.lock_low_code) / 2.0;
    const double phase_zero_ui = window_centre_ui - corner.centre_estimate_ui + 1.0;
    for (int row = 0; row < 7; ++row) {
        const int code = corner.lock_low_code +
                         static_cast<int>(std::lround(row * (corner.lock_high_code - corner.lock_low_code) / 6.0));
        tables.ring_phase_ui.code.push_back(code);
        tables.ring_phase_ui.value.push_back(phase_zero_ui + span_ui * (code - centre_code) / half_width);
    }
    return tables;
}

CornerTables synthetic_tables(const SyntheticCorner& corner) {
    double ignored = 0.0;
    return synthetic_tables(corner, ignored);
}

// -----------------------------------------------------------------------------
// cases
// -----------------------------------------------------------------------------

struct Outcome {
    bool        pass;
    std::string detail;
};

void print_case(const std::string& name, const Outcome& outcome) {
    if (outcome.pass && print_detail) std::printf("case %s: pass (%s)\n", name.c_str(), outcome.detail.c_str());
    else if (outcome.pass) std::printf("case %s: pass\n", name.c_str());
    else std::printf("case %s: MISS %s\n", name.c_str(), outcome.detail.c_str());
    std::fflush(stdout);
}

std::string format(const char* pattern, double a, double b = 0.0, double c = 0.0, double d = 0.0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

std::string flags(const LinkStatus& s) {
    std::ostringstream text;
    text << "cal_done " << s.cal_done << " cal_timeout " << s.cal_timeout << " no_strobe " << s.no_strobe
         << " train_done " << s.train_done << " train_fail " << s.train_fail << " lock_lost " << s.lock_lost
         << " retrain_req " << s.retrain_req << " cmd_dropped " << s.cmd_dropped << " ctl_clk_stopped "
         << s.ctl_clk_stopped;
    return text.str();
}

bool calibration_over(const LinkStatus& s) { return s.cal_done || s.cal_timeout || s.no_strobe; }

Outcome calibration(double scale) {
    SyntheticCorner corner;
    corner.f_code0_mhz *= scale;
    corner.f_code127_mhz *= scale;
    const double f600_code = (strobe_mhz - corner.f_code0_mhz) / (corner.f_code127_mhz - corner.f_code0_mhz) * 127.0;
    corner.lock_low_code = std::max(1, static_cast<int>(f600_code) - 10);
    corner.lock_high_code = std::min(126, static_cast<int>(f600_code) + 10);
    const CornerTables tables = synthetic_tables(corner);

    constexpr std::uint16_t calibrate_only = 1u << 1;
    LinkHarness harness(tables, 0);
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start | calibrate_only);
    const bool ended = harness.run_until(calibration_over, training_limit_ctl_cycles);
    const LinkStatus s = harness.status();
    const int code = s.dac_code;
    const double error = harness.model().ring.free_mhz(code) / strobe_mhz - 1.0;
    const bool pass = ended && s.cal_done && std::fabs(error) <= calibration_limit;
    return {pass, format("code %.0f at %.2f %% of 600 MHz, ", code, 100.0 * error) + flags(s)};
}

Outcome calibration_timeout() {
    SyntheticCorner corner;
    corner.f_code0_mhz = 480.0;
    corner.f_code127_mhz = 560.0;
    corner.lock_low_code = 95;  // a 10 % lock range would reach past code 127
    corner.lock_high_code = 127;
    LinkHarness harness(synthetic_tables(corner), 0);
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start);
    const long start = harness.ctl_cycles();
    const bool ended = harness.run_until(calibration_over, training_limit_ctl_cycles);
    const LinkStatus s = harness.status();
    const bool pass = ended && s.cal_timeout && !s.cal_done;
    return {pass, format("after %.0f ctl_clk cycles, ", harness.ctl_cycles() - start) + flags(s)};
}

Outcome no_strobe() {
    LinkHarness harness(synthetic_tables(SyntheticCorner()), 0);
    harness.stop_strobe();
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start);
    const bool ended = harness.run_until(calibration_over, training_limit_ctl_cycles);
    const LinkStatus s = harness.status();
    return {ended && s.no_strobe && !s.cal_done, flags(s)};
}

Outcome stopped_ring() {
    constexpr long running_ctl_cycles = 2000;
    constexpr long stopped_strobe_div_cycles = 32;
    LinkHarness harness(synthetic_tables(SyntheticCorner()), 0);
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start);
    harness.run_ctl_cycles(running_ctl_cycles);
    const bool quiet_while_running = !harness.status().ctl_clk_stopped;
    harness.stop_ring();
    harness.run_strobe_div_cycles(stopped_strobe_div_cycles);
    const LinkStatus s = harness.status();
    return {quiet_while_running && s.ctl_clk_stopped,
            std::string(quiet_while_running ? "" : "flagged while running, ") + flags(s)};
}

// A training case: train_done, lock edges as the table has them and inside
// the code range, and the applied setting's model phase within 0.04 UI of
// the true window centre.
Outcome training(const SyntheticCorner& corner) {
    double window_centre_ui = 0.0;
    const CornerTables tables = synthetic_tables(corner, window_centre_ui);
    LinkHarness harness(tables, 0);
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);

    const double sampling_ui = harness.model().sampling_ui(trained.tap, trained.code);
    const double error_ui = circular_distance_ui(sampling_ui, window_centre_ui);
    const bool edges = trained.lock_low_code == corner.lock_low_code &&
                       trained.lock_high_code == corner.lock_high_code && trained.lock_low_code > 0 &&
                       trained.lock_high_code < 127;
    const bool pass = trained.train_done && edges && error_ui <= centring_limit_ui;
    std::string detail = format("tap %.0f code %.0f at %.3f UI, window centre %.3f UI, ", trained.tap, trained.code,
                                wrap_phase(sampling_ui, 1.0), window_centre_ui);
    detail += format("error %.3f UI, lock %.0f to %.0f, ", error_ui, trained.lock_low_code, trained.lock_high_code);
    return {pass, detail + flags(harness.status())};
}

Outcome lock_past_limit() {
    SyntheticCorner corner;
    corner.f_code0_mhz = 300.0;
    corner.f_code127_mhz = 620.0;
    corner.lock_low_code = 100;
    corner.lock_high_code = 127;
    LinkHarness harness(synthetic_tables(corner), 0);
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);
    return {trained.train_fail && !trained.train_done, flags(harness.status())};
}

// -----------------------------------------------------------------------------
// loop-back through the model: wr_data, tx_word, far end, samplers, rd_data
// -----------------------------------------------------------------------------

struct LoopBack {
    std::vector<DataWord> read;
    std::vector<PinWord>  lines;
};

LoopBack loop_back(LinkHarness& harness, const std::vector<DataWord>& words) {
    constexpr long idle_words = 8;
    constexpr long drain_words = 64;
    LoopBack result;
    long sent = 0;
    harness.set_write_data([&] {
        const long index = sent++ - idle_words;
        return index >= 0 && index < static_cast<long>(words.size()) ? words[static_cast<std::size_t>(index)]
                                                                     : DataWord{};
    });
    harness.on_read_data([&](const DataWord& word) { result.read.push_back(word); });
    harness.on_tx_word([&](const PinWord& word) { result.lines.push_back(word); });
    harness.run_ctl_cycles(idle_words + static_cast<long>(words.size()) + drain_words);
    harness.set_write_data(nullptr);
    harness.on_read_data(nullptr);
    harness.on_tx_word(nullptr);
    return result;
}

// byte at bit time `bit` of a data word: pin n gives bit n
int byte_of(const DataWord& word, int bit) {
    int value = 0;
    for (int pin = 0; pin < 8; ++pin) value |= ((word[pin] >> bit) & 1) << pin;
    return value;
}

// Bytes of `words` that the read stream does not return, at its best latency.
std::set<int> lost_bytes(const LoopBack& run, const std::vector<DataWord>& words) {
    std::set<int> best;
    bool have_best = false;
    for (std::size_t latency = 0; latency + words.size() <= run.read.size(); ++latency) {
        std::set<int> missed;
        for (std::size_t w = 0; w < words.size(); ++w)
            for (int bit = 0; bit < 16; ++bit)
                if (byte_of(run.read[latency + w], bit) != byte_of(words[w], bit)) missed.insert(byte_of(words[w], bit));
        if (!have_best || missed.size() < best.size()) {
            best = missed;
            have_best = true;
        }
    }
    if (!have_best)
        for (const DataWord& word : words)
            for (int bit = 0; bit < 16; ++bit) best.insert(byte_of(word, bit));
    return best;
}

std::vector<DataWord> counting_words(int count, int first_value) {
    std::vector<DataWord> words(static_cast<std::size_t>(count));
    for (int w = 0; w < count; ++w)
        for (int bit = 0; bit < 16; ++bit) {
            const int value = (first_value + 16 * w + bit) & 0xff;
            for (int pin = 0; pin < 8; ++pin)
                words[static_cast<std::size_t>(w)][pin] |= static_cast<std::uint16_t>(((value >> pin) & 1) << bit);
        }
    return words;
}

SyntheticCorner narrow_corner() {
    SyntheticCorner corner;
    corner.lock_low_code = 44;
    corner.lock_high_code = 54;
    corner.centre_estimate_ui = 0.625;
    return corner;
}

// word_clk started at `offset`, trained, checked by loop-back; then moved by
// seven bits, retrained and checked again
Outcome alignment(int offset) {
    const std::vector<DataWord> words = counting_words(8, 37 * offset + 11);
    LinkHarness harness(synthetic_tables(narrow_corner()), offset);
    const TrainingResult first = start_and_train(harness, training_limit_ctl_cycles);
    const std::size_t first_lost = first.train_done ? lost_bytes(loop_back(harness, words), words).size() : 128;

    const int moved = (offset + 7) % 16;
    harness.restart_word_clk(moved);
    const TrainingResult second = first.train_done ? retrain(harness, training_limit_ctl_cycles) : TrainingResult();
    const std::size_t second_lost = second.train_done ? lost_bytes(loop_back(harness, words), words).size() : 128;

    const bool pass = first.train_done && second.train_done && first_lost == 0 && second_lost == 0;
    return {pass, format("slip %.0f then %.0f at offset %.0f, bytes lost %.0f", first.slip, second.slip, moved,
                         static_cast<double>(first_lost)) +
                      format(" then %.0f, train_done %.0f then %.0f", static_cast<double>(second_lost),
                             first.train_done, second.train_done)};
}

Outcome slip_in_run() {
    constexpr long run_ctl_cycles = 3 * 4096;
    LinkHarness harness(synthetic_tables(narrow_corner()), 3);
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);
    harness.run_ctl_cycles(run_ctl_cycles);
    const bool quiet = trained.train_done && !harness.status().lock_lost;
    harness.slip_ring_cycle();
    harness.run_ctl_cycles(run_ctl_cycles);
    const LinkStatus s = harness.status();
    return {quiet && s.lock_lost, std::string(quiet ? "" : "lock_lost before the slip, ") + flags(s)};
}

// The ring's free-running frequency moved 10 % up in run, past the lock edge.
// With slip_seen held low from reset, only the run window's count against
// 1024 +- 2 can set lock_lost.
Outcome ring_out_of_range(bool slip_seen_low) {
    constexpr long run_ctl_cycles = 3 * 4096;
    LinkHarness harness(synthetic_tables(narrow_corner()), 0);
    if (slip_seen_low) harness.hold_slip_seen_low();
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);
    harness.run_ctl_cycles(run_ctl_cycles);
    const bool quiet = trained.train_done && !harness.status().lock_lost;
    harness.scale_ring(1.1);
    harness.run_ctl_cycles(run_ctl_cycles);
    const LinkStatus s = harness.status();
    const bool held = !slip_seen_low || !harness.slip_seen_driven_high();
    std::string detail = quiet ? "" : "lock_lost before the move, ";
    if (!held) detail += "slip_seen went high, ";
    return {quiet && held && s.lock_lost, detail + flags(s)};
}

// -----------------------------------------------------------------------------
// retrain interval
// -----------------------------------------------------------------------------

constexpr long run_window_ctl_cycles = 4096;
constexpr long retrain_unit_windows = 256;
constexpr int  timeout_reset_windows = 24;

std::uint16_t timeout_register(int interval_units) {
    return static_cast<std::uint16_t>(interval_units << 8 | timeout_reset_windows);
}

bool training_ended(const LinkStatus& s) { return s.train_done || s.train_fail || s.cal_timeout || s.no_strobe; }

// Reset, TIMEOUT with the interval, CTRL.start and training. Returns whether
// the TIMEOUT register read back as written and training ended in train_done.
bool train_with_interval(LinkHarness& harness, int interval_units) {
    harness.reset();
    harness.write_register(reg_timeout, timeout_register(interval_units));
    const bool read_back = harness.read_register(reg_timeout) == timeout_register(interval_units);
    harness.write_register(reg_ctrl, ctrl_start);
    const bool ended = harness.run_until(training_ended, training_limit_ctl_cycles);
    return read_back && ended && harness.status().train_done;
}

// -----------------------------------------------------------------------------
// retrain handshake
// -----------------------------------------------------------------------------

// The host writes 0xA5 at every bit time. It has four 0 bits, so DBI-dc
// leaves it as it is: pin n carries bit n of 0xA5 in every bit and DBI_n is
// high. Any PRBS7 word differs from it.
constexpr int host_byte = 0xa5;

PinWord host_lines() {
    PinWord lines{};
    for (int pin = 0; pin < 8; ++pin) lines[pin] = (host_byte >> pin) & 1 ? 0xffff : 0x0000;
    lines[8] = 0xffff;
    return lines;
}

// Every tx_word from the moment it is attached, with the ctl_clk cycle it
// left on, and whether it carried the host's word.
class TransmitWatch {
public:
    explicit TransmitWatch(LinkHarness& harness) : harness_(harness) {
        DataWord word{};
        for (int pin = 0; pin < 8; ++pin) word[pin] = (host_byte >> pin) & 1 ? 0xffff : 0x0000;
        harness_.set_write_data([word] { return word; });
        harness_.on_tx_word([this](const PinWord& lines) {
            words_.push_back({harness_.ctl_cycles(), lines == expected_});
        });
    }
    ~TransmitWatch() { detach(); }
    TransmitWatch(const TransmitWatch&) = delete;
    TransmitWatch& operator=(const TransmitWatch&) = delete;

    void detach() {
        harness_.set_write_data(nullptr);
        harness_.on_tx_word(nullptr);
    }

    // words that did not carry the host's word, from `first` on and before
    // `last`, skipping the words that were in flight when the watch began
    long replaced(long first, long last) const {
        long count = 0;
        for (std::size_t k = settle_words; k < words_.size(); ++k)
            if (words_[k].cycle >= first && words_[k].cycle < last && !words_[k].host) ++count;
        return count;
    }
    long replaced_outside(long first, long last) const {
        return replaced(0, first) + replaced(last, std::numeric_limits<long>::max());
    }
    long words() const { return static_cast<long>(words_.size()); }

    // cycles of the first and last replaced word, -1 with none
    long first_replaced() const {
        for (std::size_t k = settle_words; k < words_.size(); ++k)
            if (!words_[k].host) return words_[k].cycle;
        return -1;
    }
    long last_replaced() const {
        for (std::size_t k = words_.size(); k > settle_words; --k)
            if (!words_[k - 1].host) return words_[k - 1].cycle;
        return -1;
    }

private:
    struct Sent {
        long cycle;
        bool host;
    };
    static constexpr std::size_t settle_words = 4;

    LinkHarness&      harness_;
    const PinWord     expected_ = host_lines();
    std::vector<Sent> words_;
};

// the word domain's crossing and the tx register, in ctl_clk cycles
constexpr long transmit_latency_cycles = 8;

// An interval of one unit: retrain_req rises 256 run windows after run
// began, with word_clk moved shortly before, and the host grants it at once.
// The host's words go out up to the grant and again from train_done, and
// the retrain aligns to the moved word_clk and centres with lock kept.
Outcome retrain_interval_one() {
    constexpr int  interval_units = 1;
    constexpr long expected_cycles = interval_units * retrain_unit_windows * run_window_ctl_cycles;
    constexpr long latency_limit_cycles = 8;
    constexpr long moved_before_windows = 8;
    constexpr int  first_offset = 5;
    constexpr int  moved_offset = 12;

    const SyntheticCorner corner = narrow_corner();
    double window_centre_ui = 0.0;
    const CornerTables tables = synthetic_tables(corner, window_centre_ui);
    const std::vector<DataWord> words = counting_words(8, 91);
    LinkHarness harness(tables, first_offset);

    const bool trained = train_with_interval(harness, interval_units);
    const long run_start = harness.ctl_cycles();
    const TrainingResult first = read_training(harness);
    TransmitWatch watch(harness);

    bool lost = false;
    bool left = false;
    auto requested = [&](const LinkStatus& s) {
        lost |= s.lock_lost;
        left |= !s.train_done || s.busy;
        return s.retrain_req || left;
    };
    const long quiet_cycles = expected_cycles - moved_before_windows * run_window_ctl_cycles;
    const bool early = trained && harness.run_until(requested, quiet_cycles - (harness.ctl_cycles() - run_start));
    harness.restart_word_clk(moved_offset);
    const bool raised = trained && !early &&
                        harness.run_until(requested, 2 * moved_before_windows * run_window_ctl_cycles) && !left;
    const long request_cycles = harness.ctl_cycles() - run_start;

    const long grant_cycle = harness.ctl_cycles();
    harness.write_register(reg_ctrl, ctrl_retrain);
    const bool cleared = !harness.status().retrain_req;
    const bool ended = raised && harness.run_until(training_ended, training_limit_ctl_cycles);
    const long done_cycle = harness.ctl_cycles();
    const long training_cycles = done_cycle - grant_cycle;
    harness.run_ctl_cycles(64);
    const long outside = watch.replaced_outside(grant_cycle, done_cycle + transmit_latency_cycles);
    const long inside = watch.replaced(grant_cycle, done_cycle + transmit_latency_cycles);
    const long prbs_from = watch.first_replaced() - grant_cycle;
    const long prbs_to = watch.last_replaced() - done_cycle;
    watch.detach();

    const TrainingResult second = read_training(harness);
    const std::size_t bytes_lost = second.train_done ? lost_bytes(loop_back(harness, words), words).size() : 128;
    harness.run_ctl_cycles(2 * run_window_ctl_cycles);
    const LinkStatus s = harness.status();

    const double sampling_ui = harness.model().sampling_ui(second.tap, second.code);
    const double error_ui = circular_distance_ui(sampling_ui, window_centre_ui);
    const bool on_time = request_cycles >= expected_cycles && request_cycles <= expected_cycles + latency_limit_cycles;
    const bool edges = second.lock_low_code == corner.lock_low_code && second.lock_high_code == corner.lock_high_code;
    const bool pass = trained && raised && on_time && cleared && ended && second.train_done && !lost &&
                      !s.lock_lost && s.train_done && !s.retrain_req && bytes_lost == 0 && outside == 0 &&
                      inside > 0 && second.slip != first.slip && edges && error_ui <= centring_limit_ui;

    std::string detail = trained ? "" : "no first training, ";
    if (early) detail += "request or run left early, ";
    if (left) detail += "left run without a grant, ";
    if (!cleared) detail += "retrain_req held after the grant, ";
    detail += format("retrain_req after %.0f ctl_clk cycles (%.4f windows), retrained in %.0f cycles, ",
                     static_cast<double>(request_cycles),
                     static_cast<double>(request_cycles) / run_window_ctl_cycles, static_cast<double>(training_cycles));
    detail += format("host words replaced %.0f outside and %.0f inside the window, ", static_cast<double>(outside),
                     static_cast<double>(inside));
    detail += format("PRBS7 from grant + %.0f to train_done + %.0f cycles, ", static_cast<double>(prbs_from),
                     static_cast<double>(prbs_to));
    detail += format("slip %.0f then %.0f, bytes lost %.0f, ", first.slip, second.slip, static_cast<double>(bytes_lost));
    detail += format("tap %.0f code %.0f error %.3f UI, ", second.tap, second.code, error_ui);
    detail += format("lock %.0f to %.0f, ", second.lock_low_code, second.lock_high_code);
    return {pass, detail + (lost ? "lock_lost in run, " : "") + flags(s)};
}

// A request that the host leaves waiting: 160 windows past retrain_req the
// logic is still in run with every host word carried, and a ring slip in
// that span still sets lock_lost.
Outcome retrain_request_waiting() {
    constexpr long waiting_windows = 160;
    constexpr long slip_after_windows = 96;
    constexpr long request_limit_cycles = (retrain_unit_windows + 16) * run_window_ctl_cycles;

    LinkHarness harness(synthetic_tables(narrow_corner()), 5);
    const bool trained = train_with_interval(harness, 1);
    TransmitWatch watch(harness);

    bool left = false;
    bool request_fell = false;
    bool lost_before_slip = false;
    const bool raised = trained && harness.run_until(
                                       [&](const LinkStatus& s) {
                                           left |= !s.train_done || s.busy;
                                           lost_before_slip |= s.lock_lost;
                                           return s.retrain_req || left;
                                       },
                                       request_limit_cycles) && !left;
    auto waiting = [&](const LinkStatus& s) {
        left |= !s.train_done || s.busy;
        request_fell |= !s.retrain_req;
        return left || request_fell;
    };
    bool broke = raised && harness.run_until(waiting, slip_after_windows * run_window_ctl_cycles);
    lost_before_slip |= harness.status().lock_lost;
    harness.slip_ring_cycle();
    const long rest_cycles = (waiting_windows - slip_after_windows) * run_window_ctl_cycles;
    broke = broke || (raised && harness.run_until(waiting, rest_cycles));
    const long replaced = watch.replaced(0, std::numeric_limits<long>::max());
    const long sent = watch.words();
    watch.detach();
    const LinkStatus s = harness.status();
    const bool read_back = (harness.read_register(reg_status) & status_retrain_req) != 0;

    const bool pass = raised && !broke && !left && !request_fell && !lost_before_slip && replaced == 0 && sent > 0 &&
                      s.retrain_req && read_back && s.lock_lost && s.train_done && !s.cmd_dropped;
    std::string detail = trained ? "" : "no training, ";
    if (!raised) detail += "no retrain_req, ";
    if (left) detail += "left run without a grant, ";
    if (request_fell) detail += "retrain_req fell without a grant, ";
    if (lost_before_slip) detail += "lock_lost before the slip, ";
    if (!read_back) detail += "STATUS.retrain_req low, ";
    detail += format("%.0f of %.0f host words replaced, ", static_cast<double>(replaced), static_cast<double>(sent));
    return {pass, detail + flags(s)};
}

// A start written the cycle after a start: the second is held by state
// through the first training and taken in run, which calibrates and trains
// again, with cmd_dropped low.
Outcome start_after_start() {
    constexpr long leave_limit_cycles = 16;
    LinkHarness harness(synthetic_tables(narrow_corner()), 3);
    harness.reset();
    harness.write_register_twice(reg_ctrl, ctrl_start, ctrl_start);
    const bool first = harness.run_until(training_ended, training_limit_ctl_cycles) && harness.status().train_done;
    const bool left = first && harness.run_until([](const LinkStatus& s) { return !s.train_done; }, leave_limit_cycles);
    const bool calibrating = left && !harness.status().cal_done;
    const bool second = left && harness.run_until(training_ended, training_limit_ctl_cycles);
    harness.run_ctl_cycles(2 * run_window_ctl_cycles);
    const LinkStatus s = harness.status();
    const bool pass = first && left && calibrating && second && s.train_done && s.cal_done && !s.busy &&
                      !s.cmd_dropped;
    std::string detail = first ? "" : "first training did not end in train_done, ";
    if (first && !left) detail += "second start lost, ";
    if (left && !calibrating) detail += "second start did not recalibrate, ";
    return {pass, detail + flags(s)};
}

// RETRAIN written twice while a RETRAIN trains: the first is held and taken
// in run, the second sets cmd_dropped, which a 1 written to its STATUS bit
// clears.
Outcome retrain_twice_while_busy() {
    constexpr long busy_cycles = 64;
    constexpr long leave_limit_cycles = 16;
    double window_centre_ui = 0.0;
    const CornerTables tables = synthetic_tables(narrow_corner(), window_centre_ui);
    LinkHarness harness(tables, 7);
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);

    harness.write_register(reg_ctrl, ctrl_retrain);
    harness.run_ctl_cycles(busy_cycles);
    const bool busy = harness.status().busy;
    harness.write_register(reg_ctrl, ctrl_retrain);
    const bool held_quietly = !harness.status().cmd_dropped;
    harness.write_register(reg_ctrl, ctrl_retrain);
    const bool dropped = harness.status().cmd_dropped;

    const bool first = harness.run_until(training_ended, training_limit_ctl_cycles) && harness.status().train_done;
    const bool left = first && harness.run_until([](const LinkStatus& s) { return !s.train_done; }, leave_limit_cycles);
    const bool second = left && harness.run_until(training_ended, training_limit_ctl_cycles);
    harness.run_ctl_cycles(2 * run_window_ctl_cycles);
    const TrainingResult last = read_training(harness);
    const bool read_dropped = (harness.read_register(reg_status) & status_cmd_dropped) != 0;
    harness.write_register(reg_status, status_cmd_dropped);
    const bool cleared = !harness.status().cmd_dropped &&
                         (harness.read_register(reg_status) & status_cmd_dropped) == 0;
    const LinkStatus s = harness.status();

    const double error_ui = circular_distance_ui(harness.model().sampling_ui(last.tap, last.code), window_centre_ui);
    const bool pass = trained.train_done && busy && held_quietly && dropped && first && left && second &&
                      s.train_done && !s.busy && read_dropped && cleared && error_ui <= centring_limit_ui;
    std::string detail = trained.train_done ? "" : "no first training, ";
    if (!busy) detail += "not busy, ";
    if (!held_quietly) detail += "first held RETRAIN flagged, ";
    if (!dropped) detail += "second not flagged, ";
    if (first && !left) detail += "held RETRAIN lost, ";
    if (!read_dropped) detail += "STATUS.cmd_dropped low, ";
    if (!cleared) detail += "cmd_dropped not cleared, ";
    detail += format("error %.3f UI, ", error_ui);
    return {pass, detail + flags(s)};
}

// A RETRAIN written the cycle after a start whose calibration times out: it
// is held and reaches IDLE without cal_done, which sets cmd_dropped, and
// nothing trains.
Outcome retrain_over_cal_timeout() {
    constexpr long after_cycles = 4096;
    SyntheticCorner corner;
    corner.f_code0_mhz = 480.0;
    corner.f_code127_mhz = 560.0;
    corner.lock_low_code = 95;
    corner.lock_high_code = 127;
    LinkHarness harness(synthetic_tables(corner), 0);
    harness.reset();
    harness.write_register_twice(reg_ctrl, ctrl_start, ctrl_retrain);
    const bool quiet = !harness.status().cmd_dropped;
    const bool ended = harness.run_until(calibration_over, training_limit_ctl_cycles);
    bool moved = false;
    for (long cycle = 0; cycle < after_cycles; ++cycle) {
        harness.run_ctl_cycles(1);
        const LinkStatus s = harness.status();
        moved |= s.busy || s.inj_en;
    }
    const LinkStatus s = harness.status();
    const bool pass = quiet && ended && s.cal_timeout && !s.cal_done && s.cmd_dropped && !moved && !s.train_done;
    std::string detail = quiet ? "" : "flagged while held, ";
    if (moved) detail += "trained after the time-out, ";
    return {pass, detail + flags(s)};
}

// Codes held after training, with an interval of one unit: over 1.1 units
// retrain_req stays low, and a RETRAIN or start written with hold set (a
// read-modify-write of CTRL) is refused with cmd_dropped while the host's
// words go on.
Outcome retrain_under_hold() {
    constexpr long held_cycles = (retrain_unit_windows + 32) * run_window_ctl_cycles;
    constexpr long refused_cycles = 4096;
    LinkHarness harness(synthetic_tables(narrow_corner()), 5);
    const bool trained = train_with_interval(harness, 1);
    const TrainingResult result = read_training(harness);
    harness.write_register(reg_dac, static_cast<std::uint16_t>(result.code));
    harness.write_register(reg_phase, static_cast<std::uint16_t>(result.slip << 12 | result.tap));
    harness.write_register(reg_ctrl, ctrl_hold);
    TransmitWatch watch(harness);

    bool requested = false;
    bool moved = false;
    auto watch_flags = [&](const LinkStatus& s) {
        requested |= s.retrain_req;
        moved |= s.busy || !s.train_done;
        return false;
    };
    harness.run_until(watch_flags, held_cycles);

    harness.write_register(reg_ctrl, ctrl_hold | ctrl_retrain);
    const bool retrain_refused = harness.status().cmd_dropped;
    harness.run_until(watch_flags, refused_cycles);
    harness.write_register(reg_status, status_cmd_dropped);
    const bool cleared = !harness.status().cmd_dropped;
    harness.write_register(reg_ctrl, ctrl_hold | ctrl_start);
    const bool start_refused = harness.status().cmd_dropped;
    harness.run_until(watch_flags, refused_cycles);
    const long replaced = watch.replaced(0, std::numeric_limits<long>::max());
    watch.detach();
    const LinkStatus s = harness.status();

    const bool pass = trained && !requested && !moved && retrain_refused && cleared && start_refused &&
                      replaced == 0 && s.cal_done && s.train_done && !s.lock_lost;
    std::string detail = trained ? "" : "no training, ";
    if (requested) detail += "retrain_req under hold, ";
    if (moved) detail += "left run under hold, ";
    if (!retrain_refused) detail += "RETRAIN not flagged, ";
    if (!cleared) detail += "cmd_dropped not cleared, ";
    if (!start_refused) detail += "start not flagged, ";
    detail += format("%.0f host words replaced, ", static_cast<double>(replaced));
    return {pass, detail + flags(s)};
}

// ERRORS written every eight ctl_clk cycles from start to train_done: the
// sweep's counts are untouched, so training centres as without the writes.
Outcome errors_written_in_training() {
    constexpr long write_every_cycles = 8;
    const SyntheticCorner corner = narrow_corner();
    double window_centre_ui = 0.0;
    const CornerTables tables = synthetic_tables(corner, window_centre_ui);
    LinkHarness harness(tables, 2);
    harness.reset();
    harness.write_register(reg_ctrl, ctrl_start);

    long writes = 0;
    long cycles = 0;
    bool ended = false;
    while (cycles < training_limit_ctl_cycles) {
        harness.write_register(reg_errors, 0);
        ++writes;
        ended = harness.run_until(training_ended, write_every_cycles - 2);
        cycles += write_every_cycles;
        if (ended || training_ended(harness.status())) break;
    }
    ended = training_ended(harness.status());
    const TrainingResult trained = read_training(harness);
    const double error_ui = circular_distance_ui(harness.model().sampling_ui(trained.tap, trained.code),
                                                 window_centre_ui);
    const bool edges = trained.lock_low_code == corner.lock_low_code && trained.lock_high_code == corner.lock_high_code;
    const bool pass = ended && trained.train_done && edges && error_ui <= centring_limit_ui;
    std::string detail = format("%.0f writes, tap %.0f code %.0f, ", static_cast<double>(writes), trained.tap,
                                trained.code);
    detail += format("error %.3f UI, lock %.0f to %.0f, ", error_ui, trained.lock_low_code, trained.lock_high_code);
    return {pass, detail + flags(harness.status())};
}

// An interval of 0: run holds over the span of the case above and more.
Outcome retrain_interval_off() {
    constexpr long span_cycles = (retrain_unit_windows + 8) * run_window_ctl_cycles;
    LinkHarness harness(synthetic_tables(narrow_corner()), 5);
    const bool trained = train_with_interval(harness, 0);
    bool lost = false;
    const long run_start = harness.ctl_cycles();
    const bool left = trained && harness.run_until(
                                     [&](const LinkStatus& s) {
                                         lost |= s.lock_lost;
                                         return !s.train_done || s.busy || s.retrain_req;
                                     },
                                     span_cycles);
    const LinkStatus s = harness.status();
    std::string detail = trained ? "" : "no training, ";
    detail += left ? "left run" : "held run";
    detail += format(" for %.0f ctl_clk cycles, ", static_cast<double>(harness.ctl_cycles() - run_start));
    return {trained && !left && !lost, detail + flags(s)};
}

// DBI-dc: all 256 byte values through the logic and the model, with no byte
// on the wires having more than four of its nine lines low
Outcome dbi(long& failing_bytes) {
    const std::vector<DataWord> words = counting_words(16, 0);
    LinkHarness harness(synthetic_tables(SyntheticCorner()), 9);
    const TrainingResult trained = start_and_train(harness, training_limit_ctl_cycles);
    if (!trained.train_done) {
        failing_bytes = 256;
        return {false, "no training: " + flags(harness.status())};
    }

    const LoopBack run = loop_back(harness, words);
    std::set<int> failing = lost_bytes(run, words);
    const std::size_t lost = failing.size();
    long heavy = 0;
    for (const PinWord& lines : run.lines)
        for (int bit = 0; bit < 16; ++bit) {
            int zeros = 0;
            for (int pin = 0; pin < pins; ++pin) zeros += !((lines[pin] >> bit) & 1);
            if (zeros <= 4) continue;
            ++heavy;
            int value = 0;
            for (int pin = 0; pin < 8; ++pin) value |= ((lines[pin] >> bit) & 1) << pin;
            failing.insert((lines[8] >> bit) & 1 ? value : ~value & 0xff);
        }
    failing_bytes = static_cast<long>(failing.size());
    return {failing.empty(), format("%.0f bytes not returned, %.0f bytes with more than four lines low",
                                    static_cast<double>(lost), static_cast<double>(heavy))};
}

// -----------------------------------------------------------------------------
// bench
// -----------------------------------------------------------------------------

Report bench(const Options& options) {
    print_detail = options.has("detail") && options.integer("detail") != 0;
    const std::string only = options.has("case") ? options.text("case") : "";

    // Every case counts in case_misses, those behind the other rows too.
    // With --case, one case runs and only case_misses is printed.
    std::vector<std::string> missed;
    long cases_run = 0;
    auto run_case = [&](const std::string& name, const std::function<Outcome()>& body) {
        if (!only.empty() && name != only) return false;
        const Outcome outcome = body();
        print_case(name, outcome);
        ++cases_run;
        if (!outcome.pass) missed.push_back(name);
        return outcome.pass;
    };

    bool converged = true;
    converged &= run_case("calibration_typical", [] { return calibration(1.0); });
    converged &= run_case("calibration_slow", [] { return calibration(0.72); });
    converged &= run_case("calibration_fast", [] { return calibration(1.33); });
    const bool timed_out = run_case("cal_timeout_480_to_560_mhz", calibration_timeout);
    run_case("no_strobe", no_strobe);
    run_case("stopped_ring_watchdog", stopped_ring);

    SyntheticCorner between_taps;
    SyntheticCorner wrapping;
    wrapping.centre_estimate_ui = 0.875;
    bool centred = true;
    centred &= run_case("train_between_taps", [&] { return training(between_taps); });
    centred &= run_case("train_wrapping_eye", [&] { return training(wrapping); });
    centred &= run_case("train_narrow_lock", [] { return training(narrow_corner()); });
    run_case("lock_past_code_limit", lock_past_limit);

    for (int offset = 0; offset < 16; ++offset)
        run_case("align_word_offset_" + std::to_string(offset), [&] { return alignment(offset); });
    run_case("slip_in_run", slip_in_run);
    run_case("ring_out_of_range_in_run", [] { return ring_out_of_range(false); });
    run_case("ring_out_of_range_slip_seen_low", [] { return ring_out_of_range(true); });
    run_case("retrain_interval_one_unit", retrain_interval_one);
    run_case("retrain_interval_off", retrain_interval_off);
    run_case("retrain_request_waiting", retrain_request_waiting);
    run_case("start_after_start", start_after_start);
    run_case("retrain_twice_while_busy", retrain_twice_while_busy);
    run_case("retrain_over_cal_timeout", retrain_over_cal_timeout);
    run_case("retrain_under_hold", retrain_under_hold);
    run_case("errors_written_in_training", errors_written_in_training);

    long failing_bytes = 0;
    run_case("dbi_all_bytes", [&] { return dbi(failing_bytes); });

    if (cases_run == 0) throw UsageError("no case named '" + only + "'");
    if (!missed.empty()) {
        std::string names;
        for (const std::string& name : missed) names += " " + name;
        std::fprintf(stderr, "logic_bench: %zu of %ld cases missed:%s\n", missed.size(), cases_run, names.c_str());
    }

    Report report;
    if (only.empty()) {
        report.add_count("cal_converged", converged);
        report.add_count("cal_timeout_flagged", timed_out);
        report.add_count("train_centred", centred);
        report.add_count("dbi_errors", failing_bytes);
    }
    report.add_count("case_misses", static_cast<long>(missed.size()));
    return report;
}

}  // namespace

int main(int argc, char** argv) { return run_tool("logic_bench", usage, argc, argv, {"detail", "case"}, bench); }
