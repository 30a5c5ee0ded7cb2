#include "cli.h"
#include "measure.h"

#include <cmath>
#include <cstdio>
#include <ostream>

namespace meas {

namespace {

const char* usage =
    "usage:\n"
    "  meas period FILE SIGNAL LEVEL [FROM TO]\n"
    "  meas duty FILE SIGNAL LEVEL [FROM TO]\n"
    "  meas stretch FILE SIGNAL LEVEL T_STEP CYCLES\n"
    "  meas pulse FILE SIGNAL LEVEL [FROM TO]\n"
    "  meas spur FILE SIGNAL LEVEL FREF FROM TO\n"
    "  meas spur_windows FILE SIGNAL LEVEL FREF FROM TO DIV DIV_LEVEL CYCLES\n"
    "  meas lock FILE REF DIV LEVEL NCYCLES\n"
    "  meas lock_time FILE ENABLE LOCKED LEVEL\n"
    "  meas mean FILE SIGNAL FROM TO\n"
    "  meas delay FILE SIGNAL LEVEL SIGNAL LEVEL RULE [SIGNAL LEVEL RULE]... [FROM TO]\n"
    "  meas bands TABLE [GUARD_FROM GUARD_TO F_FROM F_TO [HELD_FROM HELD_TO]]\n";

struct Usage {};

ChainStage stage(const Waveform& wave, double level, const std::string& rule)
{
    if (rule == "rise")
        return toggle(wave, level, Edge::rising);
    if (rule == "fall")
        return toggle(wave, level, Edge::falling);
    if (rule == "buffer")
        return buffer(wave, level);
    if (rule == "invert")
        return buffer(wave, level, true);
    throw Error("RULE must be rise, fall, buffer or invert, not '" + rule + "'");
}

Figures dispatch(const std::vector<std::string>& args)
{
    if (args.empty())
        throw Usage();
    const std::string& command = args[0];
    size_t count = args.size();
    auto number = [&](size_t i, const char* what) { return parse_number(args[i], what); };
    auto signal = [&](size_t i) { return column(read_wrdata(args[1]), args[i]); };
    auto window = [&](size_t first) {
        Window w;
        if (count == first + 2) {
            w.from = number(first, "FROM");
            w.to = number(first + 1, "TO");
        }
        return w;
    };

    if (command == "period" || command == "duty" || command == "pulse") {
        if (count != 4 && count != 6)
            throw Usage();
        Waveform wave = signal(2);
        double level = number(3, "LEVEL");
        if (command == "period")
            return period(wave, level, window(4));
        if (command == "duty")
            return duty(wave, level, window(4));
        return pulse(wave, level, window(4));
    }
    if (command == "stretch" && count == 6) {
        Waveform wave = signal(2);
        return stretch(wave, number(3, "LEVEL"), number(4, "T_STEP"),
                       parse_count(args[5], "CYCLES"));
    }
    if (command == "spur" && count == 7) {
        Waveform wave = signal(2);
        return spur(wave, number(3, "LEVEL"), number(4, "FREF"), window(5));
    }
    if (command == "spur_windows" && count == 10) {
        Table table = read_wrdata(args[1]);
        Window span{number(5, "FROM"), number(6, "TO")};
        return spur_windows(column(table, args[2]), number(3, "LEVEL"), number(4, "FREF"), span,
                            column(table, args[7]), number(8, "DIV_LEVEL"),
                            parse_count(args[9], "CYCLES"));
    }
    if (command == "lock" && count == 6) {
        Table table = read_wrdata(args[1]);
        return lock(column(table, args[2]), column(table, args[3]), number(4, "LEVEL"),
                    parse_count(args[5], "NCYCLES"));
    }
    if (command == "lock_time" && count == 5) {
        Table table = read_wrdata(args[1]);
        return lock_time(column(table, args[2]), column(table, args[3]), number(4, "LEVEL"));
    }
    if (command == "mean" && count == 5) {
        Waveform wave = signal(2);
        return mean(wave, window(3));
    }
    if (command == "delay" && count >= 7 && (count % 3 == 0 || count % 3 == 1)) {
        Table table = read_wrdata(args[1]);
        size_t stop = count % 3 == 0 ? count - 2 : count;
        std::vector<ChainStage> chain{{column(table, args[2]), number(3, "LEVEL")}};
        for (size_t i = 4; i < stop; i += 3)
            chain.push_back(stage(column(table, args[i]), number(i + 1, "LEVEL"), args[i + 2]));
        return delay(chain, window(stop));
    }
    if (command == "bands" && count == 2)
        return bands(read_band_table(args[1]));
    if (command == "bands" && count == 6)
        return bands(read_band_table(args[1]), {number(2, "GUARD_FROM"), number(3, "GUARD_TO"),
                                                number(4, "F_FROM"), number(5, "F_TO")});
    if (command == "bands" && count == 8)
        return bands(read_band_table(args[1]),
                     {number(2, "GUARD_FROM"), number(3, "GUARD_TO"), number(4, "F_FROM"),
                      number(5, "F_TO")},
                     {number(6, "HELD_FROM"), number(7, "HELD_TO")});
    throw Usage();
}

}

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err)
{
    Figures figures;
    try {
        figures = dispatch(args);
    } catch (const Usage&) {
        err << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "meas: " << error.what() << "\n";
        return 1;
    }

    for (const auto& [name, value] : figures) {
        if (!std::isfinite(value)) {
            err << "meas: " << name << " is not finite\n";
            return 1;
        }
    }
    for (const auto& [name, value] : figures) {
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", value == 0 ? 0.0 : value);
        out << name << " = " << text << "\n";
    }
    return 0;
}

}
