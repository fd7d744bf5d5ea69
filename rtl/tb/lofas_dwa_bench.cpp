#include <algorithm>
#include <bitset>
#include <cstdio>
#include <cstdlib>
#include <random>
#include <string>

#include "verilated.h"
#include "Vlofas_dwa_bench.h"

namespace {

constexpr long most_printed = 10;
constexpr long reset_odds = 400;
constexpr long bubble_odds = 16;
constexpr int idle_cycles = 66;

int ones(unsigned int th)
{
    return static_cast<int>(std::bitset<7>(th).count());
}

// the pointer walks round seven units one step at a time. The register's
// value 7 is a second name for unit 0 and a step from it goes to unit 1, so
// a walk never lands on the value 0: only reset and the inversion give it.
struct Reference {
    bool pseudo = true;
    int pointer = 0;
    int held = 0;
    long edges = 0;

    void reset()
    {
        pointer = 0;
        held = 0;
        edges = 0;
    }

    void fall(unsigned int th)
    {
        held = ones(th);
    }

    int walked() const
    {
        int next = pointer;
        for (int step = 0; step < held; ++step) {
            next = (next == 7) ? 1 : next + 1;
        }
        return next;
    }

    // every 64th rising edge after reset
    bool inverts() const
    {
        return pseudo && (edges + 1) % 64 == 0;
    }

    void rise()
    {
        int next = walked();
        if (inverts()) {
            next = (next % 2 == 0) ? next + 1 : next - 1;
        }
        pointer = next;
        ++edges;
    }

    unsigned int sel(unsigned int th) const
    {
        int unit = pointer % 7;
        unsigned int chosen = 0;
        for (int k = 0; k < ones(th); ++k) {
            chosen |= 1u << unit;
            unit = (unit + 1) % 7;
        }
        return chosen;
    }
};

struct Bench {
    Vlofas_dwa_bench &model;
    bool pseudo;
    std::mt19937 random;
    Reference reference;
    bool in_reset = false;
    unsigned int th = 0;

    struct Plan {
        long assert_cycle;
        int assert_phase;
        long release_cycle;
        int release_phase;
    } plan = {};

    bool pairs[8][8] = {};
    bool inversions[8] = {};

    long cycle = 0;
    long compared = 0;
    long mismatches = 0;
    long printed = 0;
    long resets = 0;

    Bench(Vlofas_dwa_bench &model, bool pseudo, unsigned int seed)
        : model(model), pseudo(pseudo), random(seed)
    {
        reference.pseudo = pseudo;
    }

    long draw(long range)
    {
        return static_cast<long>(random() % static_cast<unsigned long>(range));
    }

    unsigned int code_out() const
    {
        return pseudo ? model.pseudo_code : model.plain_code;
    }

    unsigned int sel_out() const
    {
        return pseudo ? model.pseudo_sel : model.plain_sel;
    }

    bool check(const char *phase)
    {
        const unsigned int code = code_out();
        const unsigned int sel = sel_out();
        const unsigned int expected_code = ones(th);
        const unsigned int expected_sel = reference.sel(th);
        if (code == expected_code && sel == expected_sel) {
            return true;
        }
        if (printed < most_printed) {
            ++printed;
            std::printf("mismatch cycle %ld %s th %02x pointer %d code %u/%u sel %02x/%02x\n",
                        cycle, phase, th, reference.pointer, code, expected_code, sel,
                        expected_sel);
        }
        return false;
    }

    void rise()
    {
        model.ck1 = 1;
        model.eval();
        if (in_reset) {
            return;
        }
        if (reference.inverts()) {
            inversions[reference.walked()] = true;
        }
        reference.rise();
        pairs[reference.pointer][ones(th)] = true;
    }

    void fall()
    {
        model.ck1 = 0;
        model.eval();
        if (!in_reset) {
            reference.fall(th);
        }
    }

    void assert_reset()
    {
        model.rst_n = 0;
        model.eval();
        reference.reset();
        in_reset = true;
        ++resets;
    }

    void release_reset()
    {
        model.rst_n = 1;
        model.eval();
        in_reset = false;
    }

    long uncovered() const
    {
        long missing = 0;
        for (const auto &row : pairs) {
            for (bool seen : row) {
                missing += seen ? 0 : 1;
            }
        }
        if (pseudo) {
            for (bool seen : inversions) {
                missing += seen ? 0 : 1;
            }
        }
        return missing;
    }

    // a count worth a new pair now, or a new inversion or a pointer with
    // pairs still missing at the next edge; -1 when none is
    int steer()
    {
        int best = -1;
        int best_score = 0;
        const int first = static_cast<int>(draw(8));
        for (int offset = 0; offset < 8; ++offset) {
            const int count = (first + offset) % 8;
            Reference trial = reference;
            trial.rise();
            int score = pairs[trial.pointer][count] ? 0 : 2;
            trial.fall((1u << count) - 1);
            if (trial.inverts() && !inversions[trial.walked()]) {
                score += 2;
            }
            trial.rise();
            for (bool seen : pairs[trial.pointer]) {
                if (!seen) {
                    score += 1;
                    break;
                }
            }
            if (score > best_score) {
                best = count;
                best_score = score;
            }
        }
        return best;
    }

    // thermometer codes, and now and then the same count with a bubble
    unsigned int pattern(int count)
    {
        if (draw(bubble_odds) != 0) {
            return (1u << count) - 1;
        }
        unsigned int bits = 0;
        while (ones(bits) < count) {
            bits |= 1u << draw(7);
        }
        return bits;
    }

    int choose(bool idle)
    {
        if (idle) {
            return 0;
        }
        if (!in_reset && uncovered() > 0 && draw(2) == 0) {
            const int count = steer();
            if (count >= 0) {
                return count;
            }
        }
        return static_cast<int>(draw(8));
    }

    // phase 0 is p1, after the rising edge, and phase 1 is p2. A plan that
    // releases in the slot where it asserts is a pulse between two edges.
    void slot(int phase, bool &ok)
    {
        if (!in_reset && cycle == plan.assert_cycle && phase == plan.assert_phase) {
            assert_reset();
            ok &= check("reset");
        }
        if (in_reset && cycle == plan.release_cycle && phase == plan.release_phase) {
            release_reset();
            ok &= check("release");
        }
    }

    void run(long cycles)
    {
        model.ck1 = 0;
        model.th = 0;
        model.rst_n = 1;
        model.eval();
        assert_reset();
        plan = {-1, 0, 1, 1};

        // forced resets: one from p1 followed by a run of code 0, so that an
        // inversion lands on pointer 0, and one from p2 released in p1
        const long idle_reset = cycles / 4;
        const long late_reset = cycles / 2;
        long idle_until = -1;

        for (cycle = 0; cycle < cycles; ++cycle) {
            const bool quiet = cycle < idle_until
                               || (idle_reset - cycle >= 0 && idle_reset - cycle < 8)
                               || (late_reset - cycle >= 0 && late_reset - cycle < 8);
            if (cycle == idle_reset) {
                plan = {cycle, 0, cycle + 1, 1};
                idle_until = cycle + 2 + idle_cycles;
            } else if (cycle == late_reset) {
                plan = {cycle, 1, cycle + 2, 0};
            } else if (!in_reset && !quiet && draw(reset_odds) == 0) {
                plan.assert_cycle = cycle;
                plan.assert_phase = static_cast<int>(draw(2));
                plan.release_cycle = cycle + draw(4);
                plan.release_phase = static_cast<int>(draw(2));
                if (plan.release_cycle == cycle) {
                    plan.release_phase = std::max(plan.release_phase, plan.assert_phase);
                }
            }

            bool ok = true;
            th = pattern(choose(cycle < idle_until));
            model.th = th;
            model.eval();

            rise();
            ok &= check("rise");
            slot(0, ok);

            fall();
            ok &= check("fall");
            slot(1, ok);

            ++compared;
            if (!ok) {
                ++mismatches;
            }
        }
    }
};

bool parse_count(const char *text, long &value)
{
    char *end = nullptr;
    value = std::strtol(text, &end, 10);
    return end != text && *end == '\0' && value > 0;
}

}  // namespace

int main(int argc, char **argv)
{
    long seed = 0;
    long cycles = 0;
    const std::string variant = (argc == 4) ? argv[1] : "";
    if ((variant != "pseudo" && variant != "plain") || !parse_count(argv[2], seed)
        || !parse_count(argv[3], cycles)) {
        std::fprintf(stderr, "usage: %s pseudo|plain SEED CYCLES\n", argv[0]);
        return 2;
    }

    VerilatedContext context;
    Vlofas_dwa_bench model{&context};
    Bench bench(model, variant == "pseudo", static_cast<unsigned int>(seed));
    bench.run(cycles);
    model.final();

    std::printf("mismatches = %ld\n", bench.mismatches);
    std::printf("cycles = %ld\n", bench.compared);
    std::printf("uncovered = %ld\n", bench.uncovered());
    std::printf("resets = %ld\n", bench.resets);
    return 0;
}
