// Logic bench: the Verilated labon_ctrl closing the loop model, from the parameter files of tt,
// ss and ff; usage is loop_bench CASES_DIR
#include "harness.hpp"

#include "curves.hpp"
#include "loop.hpp"
#include "parameters.hpp"

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <type_traits>
#include <utility>
#include <vector>

using labon::Loop;
using labon::ModelError;
using labon::Parameters;
using labon::TuningCurve;
using bench::Harness;
using bench::Snapshot;

namespace {

constexpr double us = 1e-6;
constexpr double ns = 1e-9;
constexpr double nominal_fref = 50e6;
constexpr int lowest_ratio = 12;
constexpr int highest_ratio = 16;

// the specification's lock time, from rst_n released
constexpr double lock_limit = 15 * us;
constexpr double run_limit = 24 * us;

std::string format(const char* pattern, ...)
{
    char text[256];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

struct Corner {
    std::string name;
    Parameters p;
};

// One cold start: parameters, the logic and the loop. The loop keeps a reference to the
// parameters, so a session never moves.
class Session {
public:
    Session(const Parameters& p, int ratio, double phase = 0.0) : p_(p), logic_(ratio), loop_(p_, logic_)
    {
        loop_.preset({0.0, 0.0, 0.0, 0.0});
        loop_.start(phase / p_.fref, 0.0);
    }

    Session(const Session&) = delete;
    Session& operator=(const Session&) = delete;

    const Parameters& p() const { return p_; }
    Harness& logic() { return logic_; }
    Loop& loop() { return loop_; }
    double time() const { return loop_.time(); }
    double period() const { return 1.0 / p_.fref; }

    void run_to(double t) { loop_.run(t); }

    // Runs in steps of 100 ns until done() or the limit; true if done() came
    bool run_until(double limit, const std::function<bool()>& done)
    {
        while (time() < limit) {
            loop_.run(std::min(limit, time() + 0.1 * us));
            if (done())
                return true;
        }
        return done();
    }

    bool locked_or_failed() const { return logic_.now().locked || logic_.now().cal_fail; }

private:
    Parameters p_;
    Harness logic_;
    Loop loop_;
};

// First time at or after from where the condition holds, or a negative time
double first(const std::vector<Snapshot>& trace, const std::function<bool(const Snapshot&)>& holds,
             double from = 0.0)
{
    for (std::size_t k = 0; k < trace.size(); ++k) {
        double end = k + 1 < trace.size() ? trace[k + 1].time : HUGE_VAL;
        if (holds(trace[k]) && end > from)
            return std::max(trace[k].time, from);
    }
    return -1.0;
}

bool ever(const std::vector<Snapshot>& trace, const std::function<bool(const Snapshot&)>& holds, double from = 0.0)
{
    return first(trace, holds, from) >= 0.0;
}

bool holds_target(const Parameters& p, int band, double target)
{
    TuningCurve curve(p.tuning.at(band));
    return curve.solve(target, p.window_low, p.window_high).has_value();
}

double vmid_frequency(const Parameters& p, int band)
{
    return TuningCurve(p.tuning.at(band)).frequency(p.hold_mid);
}

// N from 12 to 16 whose reference lies nearest 50 MHz for this target
int ratio_for(double target)
{
    int best = lowest_ratio;
    for (int n = lowest_ratio; n <= highest_ratio; ++n)
        if (std::fabs(target / n - nominal_fref) < std::fabs(target / best - nominal_fref))
            best = n;
    return best;
}

Parameters with_target(const Parameters& base, double target, int ratio)
{
    Parameters p = base;
    p.fref = target / ratio;
    return p;
}

Parameters with_ring_scale(const Parameters& base, double scale)
{
    Parameters p = base;
    for (auto& [band, points] : p.tuning)
        for (auto& point : points)
            point.frequency *= scale;
    return p;
}

class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void check(bool ok, const std::string& miss)
    {
        if (!ok)
            misses_.push_back(miss);
    }

    bool passed() const { return misses_.empty(); }

    void print() const
    {
        if (passed()) {
            std::printf("PASS %s\n", name_.c_str());
            return;
        }
        std::printf("FAIL %s:", name_.c_str());
        for (std::size_t k = 0; k < misses_.size(); ++k)
            std::printf("%s %s", k ? ";" : "", misses_[k].c_str());
        std::printf("\n");
    }

private:
    std::string name_;
    std::vector<std::string> misses_;
};

// Lock reached and held: no cal_fail, the lock flag inside the limit, the kept band holding the
// target, fb at the reference over the last microsecond and vctrl inside the window
double check_lock(Case& c, Session& s, double since = 0.0, const std::string& where = "")
{
    const auto& trace = s.logic().trace();
    double locked = first(trace, [](const Snapshot& x) { return x.locked; }, since);
    c.check(!ever(trace, [](const Snapshot& x) { return x.cal_fail; }, since), where + "cal_fail set");
    if (locked < 0.0) {
        c.check(false, where + format("no lock by %.1f us", s.time() / us));
        return -1.0;
    }
    c.check(locked - since <= lock_limit, where + format("lock after %.2f us", (locked - since) / us));

    const Snapshot& end = s.logic().now();
    double target = end.ratio * s.p().fref;
    c.check(holds_target(s.p(), end.band, target),
            where + format("band %d cannot hold %.1f MHz inside the window", end.band, target / 1e6));
    c.check(end.locked, where + "not locked at the end");

    // the window's ends lie half a period from the reference edges, clear of the fb edges in lock
    const auto& fb = s.loop().feedback_edges();
    const auto& ref = s.loop().reference_edges();
    double to = ref.empty() ? 0.0 : ref.back() - 0.5 * s.period();
    double from = to - 1 * us;
    auto inside = [&](const std::vector<double>& edges) {
        return std::lower_bound(edges.begin(), edges.end(), to) - std::lower_bound(edges.begin(), edges.end(), from);
    };
    long fb_count = inside(fb);
    long ref_count = inside(ref);
    c.check(fb_count == ref_count, where + format("%ld fb edges against %ld reference edges in the last us",
                                                  fb_count, ref_count));
    if (fb_count > 10) {
        auto begin = std::lower_bound(fb.begin(), fb.end(), from);
        double period = (*(begin + fb_count - 1) - *begin) / (fb_count - 1);
        double error = period * s.p().fref - 1.0;
        c.check(std::fabs(error) < 1e-3, where + format("fb period off by %.3f %%", 100 * error));
    }
    double vctrl = s.loop().state().vctrl;
    c.check(vctrl >= s.p().window_low && vctrl <= s.p().window_high,
            where + format("vctrl %.3f V outside the window", vctrl));
    return locked;
}

// Every count the logic registered against the fb edges inside its gate, which opens on the
// falling edge after the count's start and closes 32 periods later
int check_counts(Case& c, Harness& logic, const std::string& where = "")
{
    const auto& rising = logic.rising_edges();
    const auto& falling = logic.falling_edges();
    const auto& fb = logic.feedback_edges();
    const auto& readbacks = logic.readbacks();

    // count_valid comes 38 edges after the start and reg_rdata one edge later, 70 and 71 for the
    // tie's 64-cycle count; a count above 48 can only come from the longer window
    constexpr std::size_t close_before = 7;
    constexpr double race = 0.1 * ns;

    int checked = 0;
    for (std::size_t k = 1; k < readbacks.size(); ++k) {
        const auto& r = readbacks[k];
        std::size_t start_before = r.value > 48 ? 71 : 39;
        if (r.address != bench::COUNT || readbacks[k - 1].address != bench::COUNT || r.edge < start_before)
            continue;
        auto falling_after = [&](double t) {
            auto next = std::upper_bound(falling.begin(), falling.end(), t);
            return next == falling.end() ? 1e9 : *next;
        };
        double open = falling_after(rising[r.edge - start_before]);
        double close = falling_after(rising[r.edge - close_before]);
        long edges = std::upper_bound(fb.begin(), fb.end(), close) - std::upper_bound(fb.begin(), fb.end(), open);

        // exact, unless an fb edge races a gate edge, where the sampling flop may go either way
        auto nearest = [&](double t) {
            auto next = std::lower_bound(fb.begin(), fb.end(), t);
            double gap = next == fb.end() ? 1.0 : *next - t;
            if (next != fb.begin())
                gap = std::min(gap, t - *(next - 1));
            return gap;
        };
        long allowed = std::min(nearest(open), nearest(close)) < race ? 1 : 0;
        c.check(std::abs(r.value - edges) <= allowed,
                where + format("count %d at %.3f us, %ld fb edges in its gate", r.value, r.time / us, edges));
        ++checked;
    }
    return checked;
}

// fb minus ref at the first fb edge after the close releases the divider
double first_phase_error(Session& s, double locked)
{
    const auto& trace = s.logic().trace();
    double close = -1.0;
    for (std::size_t k = 1; k < trace.size(); ++k)
        if (trace[k].time <= locked && trace[k - 1].div_rst && !trace[k].div_rst)
            close = trace[k].time;
    const auto& fb = s.loop().feedback_edges();
    const auto& ref = s.loop().reference_edges();
    auto edge = std::upper_bound(fb.begin(), fb.end(), close);
    if (close < 0.0 || edge == fb.end() || ref.empty())
        return 1.0;
    auto after = std::lower_bound(ref.begin(), ref.end(), *edge);
    double nearest = after == ref.end() ? *(after - 1) : *after;
    if (after != ref.begin() && std::fabs(*(after - 1) - *edge) < std::fabs(nearest - *edge))
        nearest = *(after - 1);
    return *edge - nearest;
}

// The loop model's reference stop and frequency scale, where this model has them
template <typename L, typename = void>
struct has_reference_stop : std::false_type {};
template <typename L>
struct has_reference_stop<L, std::void_t<decltype(std::declval<L&>().stop_reference(0.0, 0.0))>> : std::true_type {};

template <typename L, typename = void>
struct has_frequency_scale : std::false_type {};
template <typename L>
struct has_frequency_scale<L, std::void_t<decltype(std::declval<L&>().set_frequency_scale(
                                  std::function<double(double)>()))>> : std::true_type {};

template <typename L>
void stop_reference(L& loop, double from, double to)
{
    if constexpr (has_reference_stop<L>::value)
        loop.stop_reference(from, to);
    else
        throw ModelError("the loop model cannot stop the reference");
}

template <typename L>
void scale_frequency(L& loop, std::function<double(double)> scale)
{
    if constexpr (has_frequency_scale<L>::value)
        loop.set_frequency_scale(std::move(scale));
    else
        throw ModelError("the loop model cannot move the ring's frequency over a run");
}

std::vector<Case> cases;
int impossible_flagged = 0;

void finish(Case& c)
{
    c.print();
    std::fflush(stdout);
    cases.push_back(c);
}

// each case body runs guarded, so a model error fails that case and names itself
void run_case(const std::string& name, const std::function<void(Case&)>& body)
{
    Case c(name);
    try {
        body(c);
    } catch (const std::exception& error) {
        c.check(false, std::string("could not run: ") + error.what());
    }
    finish(c);
}

// band gaps: the target between the vmid frequencies of neighbouring bands
void band_gaps(const Corner& corner)
{
    for (int band = 0; band < 7; ++band) {
        run_case(format("band_gap_%s_%d_%d", corner.name.c_str(), band, band + 1), [&](Case& c) {
            double target = std::sqrt(vmid_frequency(corner.p, band) * vmid_frequency(corner.p, band + 1));
            int ratio = ratio_for(target);
            Session s(with_target(corner.p, target, ratio), ratio);
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            s.run_to(s.time() + 2 * us);
            check_lock(c, s);
            int kept = s.logic().now().band;
            c.check(kept == band || kept == band + 1,
                    format("kept band %d for %.1f MHz (N = %d)", kept, target / 1e6, ratio));
        });
    }
}

// a ring too slow or too fast for any band: cal_fail on the end band, never a lock
void impossible(const Corner& corner, bool slow)
{
    run_case(format("impossible_search_%s_%s_ring", corner.name.c_str(), slow ? "slow" : "fast"), [&](Case& c) {
        const Parameters& p = corner.p;
        int ratio = slow ? highest_ratio : lowest_ratio;
        int end_band = slow ? 0 : 7;
        double scale = slow ? 0.85 * highest_ratio * nominal_fref / TuningCurve(p.tuning.at(0)).frequency(p.window_high)
                            : 1.15 * lowest_ratio * nominal_fref / TuningCurve(p.tuning.at(7)).frequency(p.window_low);
        Session s(with_ring_scale(p, scale), ratio);
        s.run_until(run_limit, [&] { return s.locked_or_failed(); });
        s.run_to(s.time() + 3 * us);
        const auto& trace = s.logic().trace();
        bool flagged = s.logic().now().cal_fail;
        bool locked = ever(trace, [](const Snapshot& x) { return x.locked; });
        c.check(flagged, format("no cal_fail by %.1f us", s.time() / us));
        c.check(!locked, "lock reported");
        c.check(s.logic().now().band == end_band, format("ended on band %d", s.logic().now().band));
        c.check(s.logic().now().hold, "hold released after cal_fail");
        if (flagged && !locked)
            ++impossible_flagged;
    });
}

// the pump's current gone (its bias open): the loop closes and never locks
void acquire_timeout(const Corner& corner)
{
    run_case(format("acquire_timeout_%s", corner.name.c_str()), [&](Case& c) {
        Parameters p = corner.p;
        for (auto& [code, points] : p.pump)
            for (auto& point : points) {
                point.up *= 1e-3;
                point.down *= 1e-3;
            }
        Session s(p, 14);
        s.run_until(run_limit, [&] { return s.locked_or_failed(); });
        s.run_to(s.time() + 2 * us);
        const auto& trace = s.logic().trace();
        double failed = first(trace, [](const Snapshot& x) { return x.cal_fail; });
        double released = -1.0;
        for (std::size_t k = 1; k < trace.size(); ++k)
            if (trace[k - 1].hold && !trace[k].hold && (failed < 0.0 || trace[k].time < failed))
                released = trace[k].time;
        c.check(failed > 0.0, "no cal_fail");
        c.check(!ever(trace, [](const Snapshot& x) { return x.locked; }), "lock reported");
        c.check(released > 0.0, "hold never released");
        if (failed > 0.0 && released > 0.0) {
            double cycles = (failed - released) * p.fref;
            c.check(cycles >= 299 && cycles <= 305, format("cal_fail %.1f cycles after hold released", cycles));
        }
        c.check(s.logic().now().hold, "hold released after cal_fail");
    });
}

// a target each end band reaches, counting within 2 of 32, over eight start phases
void end_code(const Corner& corner, int band)
{
    run_case(format("end_code_%d_%s", band, corner.name.c_str()), [&](Case& c) {
        double count = band == 0 ? 30.5 : 33.5;
        double target = vmid_frequency(corner.p, band) * 32 / count;
        int ratio = ratio_for(target);
        Parameters base = with_target(corner.p, target, ratio);
        c.check(holds_target(base, band, target), format("band %d cannot hold the case's target", band));
        for (int phase = 0; phase < 8; ++phase) {
            Parameters p = base;
            p.divider_first[ratio] += ratio * phase / 8.0;
            Session s(p, ratio, phase / 8.0);
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            s.run_to(s.time() + 2 * us);
            std::string where = format("phase %d: ", phase);
            check_lock(c, s, 0.0, where);
            c.check(s.logic().now().band == band, where + format("kept band %d", s.logic().now().band));
        }
    });
}

// fb phase against the count window: the divider's first edge moved in eighths of an fb period
// and the logic's clock skewed against the PFD's reference, across the gate's edges
void count_window(const Corner& corner, bool slow)
{
    run_case(format("count_window_%s_fb_%s", slow ? "slowest" : "fastest", corner.name.c_str()), [&](Case& c) {
        int ratio = slow ? highest_ratio : lowest_ratio;
        const double skews[8] = {0.0, 0.25, 0.45, 0.49, 0.5, 0.51, 0.55, 0.75};
        int checked = 0;
        for (int k = 0; k < 8; ++k) {
            Parameters p = corner.p;
            p.divider_first[ratio] += ratio * k / 8.0;
            Session s(p, ratio);
            s.logic().set_skew(skews[k] / p.fref);
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            std::string where = format("fb shift %d/8, skew %.2f T: ", k, skews[k]);
            double locked = first(s.logic().trace(), [](const Snapshot& x) { return x.locked; });
            s.run_to(s.time() + 6 * us);
            check_lock(c, s, 0.0, where);
            if (locked > 0.0) {
                c.check(!ever(s.logic().trace(), [](const Snapshot& x) { return x.lol; }, locked), where + "lol while locked");
                c.check(!ever(s.logic().trace(), [](const Snapshot& x) { return !x.locked; }, locked),
                        where + "lock dropped");
            }
            checked += check_counts(c, s.logic(), where);
        }
        c.check(checked >= 16, format("only %d counts compared", checked));
    });
}

void div_writes(const Corner& corner)
{
    run_case(format("div_write_locked_%s", corner.name.c_str()), [&](Case& c) {
        Session s(corner.p, 14);
        s.run_until(run_limit, [&] { return s.locked_or_failed(); });
        double written = s.time() + 1 * us;
        s.logic().write(written, bench::DIV, 0x04);
        s.run_to(written + 0.1 * us);
        c.check(s.logic().now().ratio == 16, format("N = %d after the write", s.logic().now().ratio));
        c.check(!s.logic().now().locked, "still locked after N changed");
        s.run_until(written + run_limit, [&] { return s.locked_or_failed(); });
        s.run_to(s.time() + 2 * us);
        check_lock(c, s, written, "after the write: ");
    });

    run_case(format("div_write_refused_%s", corner.name.c_str()), [&](Case& c) {
        Session s(corner.p, 14);
        s.run_until(run_limit, [&] { return s.locked_or_failed(); });
        double locked = first(s.logic().trace(), [](const Snapshot& x) { return x.locked; });
        double written = s.time() + 1 * us;
        s.run_to(written - 0.2 * us);
        s.logic().watch(bench::STATUS);
        s.logic().write(written, bench::DIV, 0x05);
        s.run_to(written + 2 * us);
        bool err_before = false;
        bool err_after = false;
        for (const auto& r : s.logic().readbacks()) {
            if (r.address != bench::STATUS)
                continue;
            if (r.time < written)
                err_before |= (r.value & bench::status_err) != 0;
            else
                err_after |= (r.value & bench::status_err) != 0;
        }
        c.check(!err_before, "err set before the write");
        c.check(err_after, "err not set by N = 17");
        const auto& trace = s.logic().trace();
        c.check(!ever(trace, [](const Snapshot& x) { return x.ratio != 14; }, 1 * us), "N changed");
        c.check(locked > 0.0 && !ever(trace, [](const Snapshot& x) { return !x.locked; }, locked), "lock dropped");
        c.check(!ever(trace, [](const Snapshot& x) { return x.lol; }), "lol set");
    });
}

// rst_n pulled low for three cycles during the second trial count; software sets N again after it
void reset_mid_search(const Corner& corner)
{
    run_case(format("reset_mid_search_%s", corner.name.c_str()), [&](Case& c) {
        Session s(corner.p, 16);
        double period = s.period();
        double from = (64 + 46 + 24) * period;
        double to = from + 3 * period;
        s.logic().pulse_reset(from, to);
        s.run_to(from + 1.5 * period);
        const Snapshot& during = s.logic().now();
        c.check(during.hold && during.div_rst && !during.locked && during.band == 4 && during.bias_fast,
                format("in reset hold %d div_rst %d locked %d band %d bias_fast %d", during.hold, during.div_rst,
                       during.locked, during.band, during.bias_fast));
        bool counted = false;
        for (const auto& r : s.logic().readbacks())
            counted |= r.time < from && r.address == bench::COUNT && r.value > 0;
        c.check(counted, "no trial count before the reset");
        s.run_until(to + run_limit, [&] { return s.locked_or_failed(); });
        s.run_to(s.time() + 2 * us);
        check_lock(c, s, to, "after the reset: ");
        c.check(s.logic().now().ratio == 16, format("N = %d", s.logic().now().ratio));
    });
}

// fb minus the nearest ref edge for the first fb edges after the last hold release before lock;
// 1 s for each that is missing
std::vector<double> phase_errors_after_release(Session& s, double locked, int edges)
{
    const auto& trace = s.logic().trace();
    double release = -1.0;
    for (std::size_t k = 1; k < trace.size(); ++k)
        if (trace[k].time <= locked && trace[k - 1].hold && !trace[k].hold)
            release = trace[k].time;
    const auto& fb = s.loop().feedback_edges();
    const auto& ref = s.loop().reference_edges();
    std::vector<double> errors(edges, 1.0);
    auto edge = std::upper_bound(fb.begin(), fb.end(), release);
    if (release < 0.0 || ref.empty())
        return errors;
    for (int k = 0; k < edges; ++k, ++edge) {
        if (edge == fb.end())
            break;
        auto after = std::lower_bound(ref.begin(), ref.end(), *edge);
        double nearest = after == ref.end() ? *(after - 1) : *after;
        if (after != ref.begin() && std::fabs(*(after - 1) - *edge) < std::fabs(nearest - *edge))
            nearest = *(after - 1);
        errors[k] = *edge - nearest;
    }
    return errors;
}

// The close step, every N: the first fb edge after div_rst, which falls while hold is still on,
// and the three after hold release, each within 1 ns of its reference edge.
void close_step(const Corner& corner)
{
    run_case(format("close_step_%s", corner.name.c_str()), [&](Case& c) {
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
            Session s(corner.p, ratio);
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            s.run_to(s.time() + 2 * us);
            std::string where = format("N = %d: ", ratio);
            double locked = check_lock(c, s, 0.0, where);
            if (locked < 0.0)
                continue;
            double error = first_phase_error(s, locked);
            c.check(std::fabs(error) < 1 * ns, where + format("first phase error %.3f ns", error / ns));
            std::vector<double> later = phase_errors_after_release(s, locked, 3);
            std::string list;
            double worst = 0.0;
            for (double e : later) {
                list += format(" %.3f", e / ns);
                if (std::fabs(e) > std::fabs(worst))
                    worst = e;
            }
            c.check(std::fabs(worst) < 1 * ns, where + "phase errors after release" + list + " ns");
            std::printf("# close %s N = %d band %d: first phase error %.3f ns, after release%s ns\n",
                        corner.name.c_str(), ratio, s.logic().now().band, error / ns, list.c_str());
        }
    });
}

// Duty of both outputs moving by 1.2 % while locked, after the trim set ready. An output whose
// move runs the way of its last tracking move must follow at once. The first tracking move at
// balance goes up, so the output whose code must fall (I here) reverses it: that one must hold
// its code for 1 ms from the move, then follow.
void duty_moving(const Corner& corner)
{
    run_case(format("duty_moving_%s", corner.name.c_str()), [&](Case& c) {
        constexpr long reverse_wait_cycles = 50000;
        Session s(corner.p, 14);
        const double reverse_wait = reverse_wait_cycles / s.p().fref;
        auto move_start = std::make_shared<double>(1.0);
        constexpr double shift = 1.2;
        constexpr double ramp = 4 * us;
        auto moved = [move_start](double t) { return std::clamp((t - *move_start) / ramp, 0.0, 1.0); };
        s.logic().duty_i = [moved](double t) { return 52.0 + shift * moved(t); };
        s.logic().duty_q = [moved](double t) { return 48.6 - shift * moved(t); };
        bool ready = s.run_until(run_limit, [&] { return s.logic().now().ready || s.logic().now().cal_fail; });
        c.check(ready && s.logic().now().ready, "ready never set");
        if (!ready)
            return;
        double locked = first(s.logic().trace(), [](const Snapshot& x) { return x.locked; });
        double ready_time = first(s.logic().trace(), [](const Snapshot& x) { return x.ready; });
        *move_start = s.time() + 1 * us;
        auto error = [&](bool q) { return s.logic().duty(q, s.time()) - 50.0; };
        auto near = [&](bool q) { return std::fabs(error(q)) <= 1.5 * s.logic().trim_step; };
        s.run_to(*move_start);
        c.check(near(false) && near(true), format("duty off by %.2f and %.2f %% at ready", error(false), error(true)));
        int codes_before = s.logic().now().trim_i + 100 * s.logic().now().trim_q;

        // each output's last tracking move before its duty moves, and the code step its move calls for
        struct Output {
            const char* name;
            bool q;
            int Snapshot::*code;
            int needed;
            double last = -1.0;
            int last_step = 0;
            bool held() const { return last_step != 0 && last_step != needed; }
        };
        Output outputs[2] = {{"trim_i", false, &Snapshot::trim_i, -1}, {"trim_q", true, &Snapshot::trim_q, 1}};
        const auto& trace = s.logic().trace();
        for (Output& o : outputs)
            for (std::size_t k = 1; k < trace.size(); ++k)
                if (trace[k].time > ready_time && trace[k].*o.code != trace[k - 1].*o.code) {
                    o.last = trace[k].time;
                    o.last_step = trace[k].*o.code > trace[k - 1].*o.code ? 1 : -1;
                }

        s.run_to(*move_start + ramp + 6 * us);
        for (const Output& o : outputs) {
            if (o.held())
                std::printf("# duty_moving %s: its move reverses the tracking move at %.3f us and waits\n", o.name,
                            o.last / us);
            else
                c.check(near(o.q), format("%s: duty off by %.2f %% after the move", o.name, error(o.q)));
        }

        double end = *move_start + ramp;
        for (const Output& o : outputs)
            if (o.held())
                end = std::max(end, o.last + reverse_wait);
        s.run_to(end + 6 * us);
        for (const Output& o : outputs) {
            if (!o.held())
                continue;
            double reversed = -1.0;
            for (std::size_t k = 1; k < trace.size(); ++k)
                if (trace[k].time > o.last && trace[k].*o.code != trace[k - 1].*o.code) {
                    reversed = trace[k].time;
                    break;
                }
            long cycles = std::lround((reversed - o.last) * s.p().fref);
            if (reversed < 0.0)
                c.check(false, format("%s never reversed", o.name));
            else
                c.check(cycles >= reverse_wait_cycles,
                        format("%s reversed %ld reference cycles after its last move", o.name, cycles));
            c.check(near(o.q), format("%s: duty off by %.2f %% after the reversal wait", o.name, error(o.q)));
        }
        for (const Output& o : outputs)
            if (!o.held())
                c.check(near(o.q), format("%s: duty off by %.2f %% at the end", o.name, error(o.q)));
        c.check(s.logic().now().trim_i + 100 * s.logic().now().trim_q != codes_before, "the trim did not move");
        c.check(!ever(trace, [](const Snapshot& x) { return !x.locked || x.lol; }, locked), "lock dropped");
        c.check(s.logic().now().ready, "ready dropped");
    });
}

// Duty held for 2 ms after ready at a balance, half a trim step from a code on each side. The
// tracking's first move is free and each reversal waits 1 ms from the move before it, so the
// second reversal of a code falls just past the 2 ms.
void duty_steady(const Corner& corner)
{
    run_case(format("duty_steady_%s", corner.name.c_str()), [&](Case& c) {
        constexpr double held = 2e-3;
        const int balance_i = 29;
        const int balance_q = 34;
        Session s(corner.p, 14);
        s.logic().duty_i = [](double) { return 51.0; };
        s.logic().duty_q = [](double) { return 49.0; };
        bool ready = s.run_until(run_limit, [&] { return s.logic().now().ready || s.logic().now().cal_fail; });
        c.check(ready && s.logic().now().ready, "ready never set");
        if (!ready)
            return;
        double from = first(s.logic().trace(), [](const Snapshot& x) { return x.ready; });
        s.run_to(from + held);

        const auto& trace = s.logic().trace();
        auto follow = [&](const char* name, int Snapshot::*code, int balance) {
            int moves = 0;
            int reversals = 0;
            int last_step = 0;
            int previous = -1;
            bool outside = false;
            for (const Snapshot& x : trace) {
                if (x.time < from)
                    continue;
                int now = x.*code;
                outside |= now != balance && now != balance + 1;
                if (previous >= 0 && now != previous) {
                    int step = now > previous ? 1 : -1;
                    reversals += last_step != 0 && step != last_step;
                    last_step = step;
                    ++moves;
                }
                previous = now;
            }
            std::printf("# duty_steady %s: %d moves, %d reversals in %.1f ms from ready\n", name, moves, reversals,
                        held / 1e-3);
            c.check(reversals <= 1, format("%s reversed %d times", name, reversals));
            c.check(!outside, format("%s left codes %d and %d", name, balance, balance + 1));
        };
        follow("trim_i", &Snapshot::trim_i, balance_i);
        follow("trim_q", &Snapshot::trim_q, balance_q);
        c.check(!ever(trace, [](const Snapshot& x) { return !x.locked || x.lol || !x.ready; }, from),
                "lock or ready dropped");
    });
}

// reference stopped for 2 us while locked, then restored: the fb watchdog takes over, and the
// sequence starts again from cold
void reference_stop(const Corner& corner)
{
    run_case(format("reference_stop_%s", corner.name.c_str()), [&](Case& c) {
        Session s(corner.p, 14);
        s.run_until(run_limit, [&] { return s.locked_or_failed(); });
        double from = s.time() + 1 * us;
        double to = from + 2 * us;
        stop_reference(s.loop(), from, to);
        s.run_to(from + 0.3 * us);
        const Snapshot& stopped = s.logic().now();
        c.check(!stopped.locked && !stopped.ready && stopped.lol && stopped.ref_lost && stopped.hold,
                format("0.3 us into the stop locked %d ready %d lol %d ref_lost %d hold %d", stopped.locked,
                       stopped.ready, stopped.lol, stopped.ref_lost, stopped.hold));
        s.run_to(to);
        double vctrl = s.loop().state().vctrl;
        c.check(std::fabs(vctrl - s.p().hold_mid) < 0.1,
                format("vctrl %.3f V at the end of the stop, hold level %.3f V", vctrl, s.p().hold_mid));
        c.check(!ever(s.logic().trace(), [](const Snapshot& x) { return x.locked; }, from + 0.3 * us),
                "lock reported while stopped");
        s.run_until(to + run_limit, [&] { return s.locked_or_failed(); });
        s.run_to(s.time() + 2 * us);
        check_lock(c, s, to, "after the restore: ");
        c.check(s.logic().now().ref_lost, "ref_lost cleared by itself");
    });
}

// The bias settling late: the ring's frequency ramps in linearly from zero and reaches its
// final value only at 2 us, so the first count sees it up to a quarter slow
void bias_late(const Corner& corner)
{
    run_case(format("bias_late_%s", corner.name.c_str()), [&](Case& c) {
        constexpr double settled = 2 * us;
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
            Session s(corner.p, ratio);
            scale_frequency(s.loop(), [](double t) { return std::clamp(t / settled, 0.02, 1.0); });
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            s.run_to(s.time() + 2 * us);
            check_lock(c, s, 0.0, format("N = %d: ", ratio));
        }
    });
}

// The die warming from -40 to 125 C over 20 us while locked, the band frozen. The ring's drift
// at the kept band and vctrl is the ratio of its measured curves at ff (-40 C) and at ff with
// 125 C, the drift bench's crossing, both from the model bench's ring deck.
void warming(const Corner& cold, const Parameters& hot)
{
    run_case("warming_ff_-40_to_125", [&](Case& c) {
        constexpr double ramp = 20 * us;
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
            Session s(cold.p, ratio);
            s.run_until(run_limit, [&] { return s.locked_or_failed(); });
            s.run_to(s.time() + 1 * us);
            std::string where = format("N = %d: ", ratio);
            double locked = check_lock(c, s, 0.0, where);
            if (locked < 0.0)
                continue;
            int band = s.logic().now().band;
            double vctrl = s.loop().state().vctrl;
            double drift = TuningCurve(hot.tuning.at(band)).frequency(vctrl) /
                           TuningCurve(cold.p.tuning.at(band)).frequency(vctrl);
            std::printf("# warming N = %d band %d vctrl %.3f V: ring drift %+.2f %% from -40 to 125 C\n", ratio,
                        band, vctrl, 100 * (drift - 1));
            double start = s.time();
            scale_frequency(s.loop(), [=](double t) { return 1 + (drift - 1) * std::clamp((t - start) / ramp, 0.0, 1.0); });
            s.run_to(start + ramp + 2 * us);
            const auto& trace = s.logic().trace();
            c.check(!ever(trace, [](const Snapshot& x) { return !x.locked || x.lol; }, start),
                    where + format("lock lost while warming (ring drift %+.2f %%)", 100 * (drift - 1)));
            c.check(!ever(trace, [band](const Snapshot& x) { return x.band != band; }, start), where + "band moved");
            check_lock(c, s, 0.0, where + "warm: ");
        }
    });
}

std::vector<Corner> read_corners(const std::string& folder)
{
    std::vector<Corner> corners;
    for (const char* name : {"tt", "ss", "ff"})
        corners.push_back({name, labon::read_parameters(folder + "/params_" + name + ".txt")});
    return corners;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc != 2) {
        std::fprintf(stderr, "usage: loop_bench CASES_DIR\n");
        return 2;
    }

    std::vector<Corner> corners;
    Parameters hot;
    try {
        corners = read_corners(argv[1]);
        hot = labon::read_parameters(std::string(argv[1]) + "/params_ff_125.txt");
    } catch (const std::exception& error) {
        std::fprintf(stderr, "loop_bench: %s\n", error.what());
        return 1;
    }
    const Corner& tt = corners[0];

    for (const Corner& corner : corners)
        band_gaps(corner);
    for (const Corner& corner : corners) {
        impossible(corner, true);
        impossible(corner, false);
    }
    acquire_timeout(tt);
    for (const Corner& corner : corners) {
        end_code(corner, 0);
        end_code(corner, 7);
    }
    count_window(corners[1], true);
    count_window(corners[2], false);
    div_writes(tt);
    reset_mid_search(tt);
    for (const Corner& corner : corners)
        close_step(corner);
    duty_moving(tt);
    duty_steady(tt);
    reference_stop(tt);
    bias_late(tt);
    bias_late(corners[1]);
    warming(corners[2], hot);

    int failures = 0;
    for (const Case& c : cases)
        failures += !c.passed();
    std::printf("logic_bench_cases = %zu\n", cases.size());
    std::printf("failures = %d\n", failures);
    std::printf("impossible_search_flagged = %d\n", impossible_flagged);
    return 0;
}
