// Cell characterisation
#include "charz/characterise.h"

#include "charz/receiver_characterise.h"
#include "spice/template.h"
#include "util/error.h"
#include "util/text.h"

#include <algorithm>
#include <cmath>
#include <iostream>
#include <sstream>

namespace gupi::charz {

namespace {

// Points in one ngspice job
constexpr std::size_t points_per_job = 12;
// Input ramps start here
constexpr double ramp_start = 10e-12;

std::string deck_path(const Setup& setup, const std::string& name) {
    return setup.project_root + "/decks/" + name;
}

std::map<std::string, std::string> common_values(const Setup& setup) {
    return {{"cell", setup.cell.name},
            {"corner", setup.corner.name},
            {"model_section", setup.corner.model_section},
            {"temperature", format_number(setup.corner.temperature)},
            {"vdd", format_number(setup.corner.vdd)}};
}

std::string level(const Setup& setup, bool high) { return high ? format_number(setup.corner.vdd) : "0"; }

struct SweepPoint {
    std::string id;
    double slew = 0;
    double load = 0;
};

enum class Measure { delay, charge };

struct Sweep {
    std::string pin;
    PinState state;
    bool input_rise = true;
    bool output_rise = true;
    Measure measure = Measure::delay;
    double expected_slew = 0;   // output slew at the maximum capacitance, for windows
};

std::vector<std::string> point_names(const std::string& id, Measure measure) {
    if (measure == Measure::delay) return {"delay_" + id, "slew_" + id};
    return {"charge_" + id};
}

double initial_stop(const Setup& setup, const Sweep& sweep, const SweepPoint& point) {
    double ramp = ramp_time(setup.header.thresholds, sweep.input_rise, point.slew);
    double expected = sweep.expected_slew * point.load / setup.cell.max_capacitance;
    return ramp_start + ramp + 5 * expected + 0.3e-9;
}

std::map<std::string, std::string> point_values(const std::string& id, double slew, double load, double stop,
                                                bool input_rise, double vdd, const liberty::Thresholds& thresholds) {
    double ramp = ramp_time(thresholds, input_rise, slew);
    return {{"id", id},
            {"slew", format_number(slew)},
            {"load", format_number(load)},
            {"start_level", input_rise ? "0" : format_number(vdd)},
            {"end_level", input_rise ? format_number(vdd) : "0"},
            {"ramp_start", format_number(ramp_start)},
            {"ramp", format_number(ramp, 9)},
            {"width", format_number(10 * stop)},
            {"period", format_number(20 * stop)},
            {"step", format_number(stop / 2000)},
            {"stop", format_number(stop, 9)}};
}

std::string render_point(const Setup& setup, const Sweep& sweep, const SweepPoint& point, double stop) {
    if (sweep.measure == Measure::delay)
        return render_delay_point(setup.project_root, setup.header.thresholds, setup.corner.vdd,
                                  {point.id, point.slew, point.load, stop, sweep.input_rise, sweep.output_rise});
    return render_charge_point(setup.project_root, setup.header.thresholds, setup.corner.vdd,
                               {point.id, point.slew, point.load, stop, sweep.input_rise, sweep.output_rise});
}

std::string render_sweep_deck(const Setup& setup, const Sweep& sweep, const std::string& points) {
    auto values = common_values(setup);
    std::string sources;
    for (const auto& [pin, high] : sweep.state)
        sources += "V_" + pin + " side_" + pin + " 0 " + level(setup, high) + "\n";
    values["pin"] = sweep.pin;
    values["edge"] = sweep.input_rise ? "rise" : "fall";
    values["state"] = sweep.state.empty() ? "none" : state_text(sweep.state);
    values["side_sources"] = sources;
    values["start_level"] = level(setup, !sweep.input_rise);
    values["end_level"] = level(setup, sweep.input_rise);
    values["connections"] = deck_connections(setup, sweep.pin, "side_");
    values["points"] = points;
    return spice::render_file(deck_path(setup, "transition.sp"), values);
}

std::string job_tag(const Setup& setup, const Sweep& sweep) {
    std::string tag = setup.cell.name + "_" + setup.corner.name + "_" + sweep.pin + "_" +
                      (sweep.input_rise ? "rise" : "fall");
    for (const auto& [pin, high] : sweep.state) tag += "_" + pin + (high ? "1" : "0");
    return tag + (sweep.measure == Measure::charge ? "_charge" : "");
}

// Run the points of one sweep, with reruns on a doubled window.
std::map<std::string, double> run_sweep(const Setup& setup, const Sweep& sweep, const std::vector<SweepPoint>& points) {
    std::map<std::string, SweepPoint> by_id;
    std::vector<WindowedPoint> windowed;
    for (const auto& point : points) {
        by_id[point.id] = point;
        windowed.push_back({point.id, initial_stop(setup, sweep, point), point_names(point.id, sweep.measure)});
    }
    double final_level = sweep.output_rise ? setup.corner.vdd : 0;
    std::string tag = job_tag(setup, sweep);

    Simulate simulate = [&](const std::vector<WindowedPoint>& batch) {
        // Render one job for every group of points
        std::vector<spice::Job> jobs;
        for (std::size_t first = 0; first < batch.size(); first += points_per_job) {
            std::size_t last = std::min(batch.size(), first + points_per_job);
            std::string rendered;
            spice::Job job;
            job.name = tag + "_" + batch[first].id;
            for (std::size_t i = first; i < last; ++i) {
                rendered += render_point(setup, sweep, by_id.at(batch[i].id), batch[i].stop);
                for (const auto& name : batch[i].names) job.expected.push_back(name);
                job.expected.push_back("settle_" + batch[i].id);
            }
            job.deck = render_sweep_deck(setup, sweep, rendered);
            jobs.push_back(job);
        }

        // Keep the values of settled points
        std::map<std::string, double> values;
        for (const auto& result : setup.runner->run(jobs)) {
            if (!result.error.empty()) throw Error("ngspice job " + result.name + " failed: " + result.error);
            for (const auto& point : batch) {
                auto settle = result.values.find("settle_" + point.id);
                if (settle == result.values.end()) continue;
                if (!is_settled(settle->second, final_level, setup.corner.vdd)) continue;
                for (const auto& name : point.names) {
                    auto found = result.values.find(name);
                    if (found != result.values.end()) values[name] = found->second;
                }
            }
        }
        return values;
    };
    return run_with_reruns(windowed, simulate);
}

bool output_rises(const Arc& arc, bool input_rise) {
    if (arc.sense == Sense::non_unate) throw Error("arc of " + arc.pin + " is not unate");
    return arc.sense == Sense::positive_unate ? input_rise : !input_rise;
}

std::string point_id(std::size_t slew_index, std::size_t load_index) {
    return "p" + std::to_string(slew_index) + "_" + std::to_string(load_index);
}

// Delays and library slews of one arc over the points, for one input edge.
// The deck prints the time between the slew thresholds, which the derate turns into the library's slew.
std::map<std::string, double> sweep_delays(const Setup& setup, const Arc& arc, const PinState& state, bool input_rise,
                                           const Grid& grid, const std::vector<std::pair<size_t, size_t>>& indices,
                                           double expected_slew) {
    Sweep sweep;
    sweep.pin = arc.pin;
    sweep.state = state;
    sweep.input_rise = input_rise;
    sweep.output_rise = output_rises(arc, input_rise);
    sweep.expected_slew = expected_slew;
    std::vector<SweepPoint> points;
    for (const auto& [i, j] : indices) points.push_back({point_id(i, j), grid.slews[i], grid.loads[j]});
    auto values = run_sweep(setup, sweep, points);
    for (const auto& point : points) values.at("slew_" + point.id) /= setup.header.thresholds.slew_derate;
    return values;
}

liberty::Table make_table(const Grid& grid, const std::map<std::string, double>& values, const std::string& prefix) {
    liberty::Table table;
    table.index_1 = grid.slews;
    table.index_2 = grid.loads;
    for (size_t i = 0; i < grid.slews.size(); ++i)
        for (size_t j = 0; j < grid.loads.size(); ++j)
            table.values.push_back(values.at(prefix + point_id(i, j)));
    return table;
}

// Simulate one unate arc in one side state on the given points of the grid.
liberty::Timing simulate_timing(const Setup& setup, const Grid& grid, const Arc& arc, const PinState& state,
                                const std::vector<std::pair<size_t, size_t>>& points) {
    liberty::Timing timing;
    timing.related_pin = arc.pin;
    timing.timing_sense = sense_name(arc.sense);
    for (bool input_rise : {true, false}) {
        auto values = sweep_delays(setup, arc, state, input_rise, grid, points, grid.largest_output_slew);
        bool rise = output_rises(arc, input_rise);
        (rise ? timing.cell_rise : timing.cell_fall) = make_table(grid, values, "delay_");
        (rise ? timing.rise_transition : timing.fall_transition) = make_table(grid, values, "slew_");
    }
    return timing;
}

}  // namespace

liberty::Timing worst_timing(const std::vector<liberty::Timing>& states) {
    if (states.empty()) throw Error("no side states to take the worst of");
    liberty::Timing worst = states.front();
    worst.when.clear();
    worst.sdf_cond.clear();
    for (const auto& timing : states) {
        if (timing.related_pin != worst.related_pin)
            throw Error("side states of pins " + worst.related_pin + " and " + timing.related_pin);
        if (timing.timing_sense != worst.timing_sense) worst.timing_sense = sense_name(Sense::non_unate);
        for (auto [table, kept] : {std::pair{&timing.cell_rise, &worst.cell_rise},
                                   std::pair{&timing.rise_transition, &worst.rise_transition},
                                   std::pair{&timing.cell_fall, &worst.cell_fall},
                                   std::pair{&timing.fall_transition, &worst.fall_transition}}) {
            if (table->index_1 != kept->index_1 || table->index_2 != kept->index_2 ||
                table->values.size() != kept->values.size())
                throw Error("side states of pin " + timing.related_pin + " lie on different grids");
            for (std::size_t k = 0; k < table->values.size(); ++k)
                kept->values[k] = std::max(kept->values[k], table->values[k]);
        }
    }
    return worst;
}

std::string render_delay_point(const std::string& project_root, const liberty::Thresholds& thresholds, double vdd,
                               const DelayPoint& point) {
    auto values = point_values(point.id, point.slew, point.load, point.stop, point.input_rise, vdd, thresholds);
    double input_threshold = point.input_rise ? thresholds.input_rise : thresholds.input_fall;
    double output_threshold = point.output_rise ? thresholds.output_rise : thresholds.output_fall;
    double lower = point.output_rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = point.output_rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    values["input_threshold"] = format_number(input_threshold * vdd, 9);
    values["output_threshold"] = format_number(output_threshold * vdd, 9);
    values["input_edge"] = point.input_rise ? "RISE" : "FALL";
    values["output_edge"] = point.output_rise ? "RISE" : "FALL";
    values["slew_from"] = format_number((point.output_rise ? lower : upper) * vdd, 9);
    values["slew_to"] = format_number((point.output_rise ? upper : lower) * vdd, 9);
    return spice::render_file(project_root + "/decks/delay_point.sp", values);
}

std::string render_charge_point(const std::string& project_root, const liberty::Thresholds& thresholds, double vdd,
                                const DelayPoint& point) {
    auto values = point_values(point.id, point.slew, point.load, point.stop, point.input_rise, vdd, thresholds);
    return spice::render_file(project_root + "/decks/charge_point.sp", values);
}

double ramp_time(const liberty::Thresholds& thresholds, bool rising, double slew) {
    double lower = rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
    double upper = rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
    return slew * thresholds.slew_derate / (upper - lower);
}

Setup make_setup(const std::string& project_root, const std::string& cell, const std::string& corner,
                 spice::Runner& runner) {
    Setup setup;
    setup.project_root = project_root;
    setup.corner = find_corner(read_corners(project_root + "/corners/corners.table"), corner);
    setup.cell = find_cell(read_cells(project_root + "/cells/cells.table"), cell);
    setup.kit = kit_paths();
    setup.header = liberty::read_kit_header(setup.kit.liberty(setup.corner.kit_liberty));
    setup.ports = subckt_ports(setup.kit.cell_netlist(), cell);
    setup.runner = &runner;
    return setup;
}

void check_function_levels(const CellSpec& cell, double vdd, const std::vector<PinState>& vectors,
                           const std::vector<double>& output_volts) {
    if (vectors.size() != output_volts.size()) throw Error(cell.name + ": function proof has missing vectors");
    for (size_t i = 0; i < vectors.size(); ++i) {
        double volts = output_volts[i];
        bool expected = cell.function.evaluate(vectors[i]);
        std::string where = cell.name + " at " + state_text(vectors[i]);
        if (volts > 0.9 * vdd) {
            if (!expected) throw Error(where + ": output is high, the function says low");
        } else if (volts < 0.1 * vdd) {
            if (expected) throw Error(where + ": output is low, the function says high");
        } else {
            throw Error(where + ": output at " + format_number(volts, 4) + " V is not within 10% of a rail");
        }
    }
}

void prove_function(const Setup& setup) {
    const auto& inputs = setup.cell.inputs;
    std::vector<PinState> vectors;
    std::string rendered;
    spice::Job job;
    job.name = setup.cell.name + "_" + setup.corner.name + "_function";

    // Render one operating point per input vector
    for (unsigned code = 0; code < (1u << inputs.size()); ++code) {
        PinState state;
        std::string alters;
        for (size_t bit = 0; bit < inputs.size(); ++bit) {
            bool high = (code >> bit) & 1u;
            state[inputs[bit]] = high;
            alters += "alter v_" + to_lower(inputs[bit]) + " dc = " + level(setup, high) + "\n";
        }
        std::string id = std::to_string(code);
        rendered += spice::render_file(deck_path(setup, "function_vector.sp"),
                                       {{"id", id}, {"state", state_text(state)}, {"alters", alters}});
        job.expected.push_back("output_" + id);
        vectors.push_back(state);
    }
    auto values = common_values(setup);
    std::string sources;
    for (const auto& pin : inputs) sources += "V_" + pin + " in_" + pin + " 0 0\n";
    values["input_sources"] = sources;
    values["connections"] = deck_connections(setup, "", "in_");
    values["vectors"] = rendered;
    job.deck = spice::render_file(deck_path(setup, "function.sp"), values);

    auto results = setup.runner->run({job});
    const auto& result = results.at(0);
    if (!result.ok)
        throw Error("function proof of " + setup.cell.name + " failed to run: " +
                    (result.error.empty() ? "missing results" : result.error));
    std::vector<double> volts;
    for (size_t i = 0; i < vectors.size(); ++i) volts.push_back(result.values.at("output_" + std::to_string(i)));
    check_function_levels(setup.cell, setup.corner.vdd, vectors, volts);
    std::cerr << "function of " << setup.cell.name << " at " << setup.corner.name << " holds over "
              << vectors.size() << " vectors\n";
}

Grid find_grid(const Setup& setup, int slew_points, int load_points) {
    constexpr double first_slew = 5e-12;
    constexpr double first_load = 0.5e-15;

    // Probe the output slew at the maximum load, from the fastest input and again from that slew
    double input_slew = first_slew;
    std::vector<double> slews;
    for (int pass = 0; pass < 2; ++pass) {
        std::vector<double> pass_slews;
        for (const auto& arc : find_arcs(setup.cell)) {
            // Probe every side state, as the slowest may give the largest slew
            for (const auto& state : arc.states)
                for (bool input_rise : {true, false}) {
                    Grid probe;
                    probe.slews = {input_slew};
                    probe.loads = {setup.cell.max_capacitance};
                    auto values = sweep_delays(setup, arc_in_state(setup.cell, arc, state), state, input_rise, probe,
                                               {{0, 0}}, 1e-9);
                    pass_slews.push_back(values.at("slew_" + point_id(0, 0)));
                }
        }
        input_slew = largest_of(pass_slews);
        slews.insert(slews.end(), pass_slews.begin(), pass_slews.end());
    }
    double largest = largest_of(slews);

    Grid grid;
    grid.largest_output_slew = largest;
    grid.slews = log_spaced(first_slew, largest, slew_points);
    grid.loads = log_spaced(first_load, setup.cell.max_capacitance, load_points);
    return grid;
}

CellResult characterise(const Setup& setup, const Grid& grid) {
    CellResult result;
    liberty::Cell& model = result.model;
    model.name = setup.cell.name;

    // Area and pins from the LEF
    LefMacro macro = read_lef_macro(setup.kit.cell_lef(), setup.cell.name);
    model.area = macro.width * macro.height;
    for (const auto& pin : setup.cell.inputs)
        if (std::find(macro.pins.begin(), macro.pins.end(), pin) == macro.pins.end())
            throw Error(setup.cell.name + ": LEF has no pin " + pin);

    auto all_points = every_point(grid);

    liberty::Pin output;
    output.name = setup.cell.output;
    output.direction = "output";
    output.function = setup.cell.function.text();
    output.max_capacitance = setup.cell.max_capacitance;

    std::vector<liberty::Pin> inputs;
    for (const auto& arc : find_arcs(setup.cell)) {
        ArcReport report;
        report.arc = arc;
        // Simulate every side state on the full grid
        std::vector<liberty::Timing> states;
        std::vector<std::vector<double>> sums;
        for (const auto& state : arc.states) {
            Arc unate = arc_in_state(setup.cell, arc, state);
            liberty::Timing timing = simulate_timing(setup, grid, unate, state, all_points);
            double sum = 0;
            for (const liberty::Table* table : {&timing.cell_rise, &timing.cell_fall})
                for (double delay : table->values) sum += delay;
            sums.push_back({sum});
            if (arc.state_dependent) {
                timing.when = when_text(state);
                timing.sdf_cond = sdf_cond_text(state);
                report.when_arcs.push_back({state, unate.sense, sum});
            } else if (arc.states.size() > 1) {
                report.candidates.push_back(state_text(state) + " sum " + format_number(sum * 1e9) + " ns");
            } else {
                report.candidates.push_back(state.empty() ? "none" : state_text(state));
            }
            states.push_back(timing);
        }

        // Bound every state in the arc without when
        report.state = arc.states[slowest(sums)];
        if (arc.state_dependent) output.timings.insert(output.timings.end(), states.begin(), states.end());
        output.timings.push_back(worst_timing(states));
        Arc measured = arc_in_state(setup.cell, arc, report.state);

        // Measure pin capacitance as charge over swing
        liberty::Pin input;
        input.name = arc.pin;
        input.direction = "input";
        input.max_transition = grid.slews.back();
        size_t middle_slew = grid.slews.size() / 2;
        size_t middle_load = grid.loads.size() / 2;
        for (bool input_rise : {true, false}) {
            Sweep sweep;
            sweep.pin = arc.pin;
            sweep.state = report.state;
            sweep.input_rise = input_rise;
            sweep.output_rise = output_rises(measured, input_rise);
            sweep.measure = Measure::charge;
            sweep.expected_slew = grid.largest_output_slew;
            auto values = run_sweep(setup, sweep,
                                    {{"c", grid.slews[middle_slew], grid.loads[middle_load]}});
            // The source current is negative while it charges the pin.
            double charge = input_rise ? -values.at("charge_c") : values.at("charge_c");
            if (!(charge > 0))
                throw Error(setup.cell.name + " pin " + arc.pin + ": charge into the pin has the wrong sign");
            (input_rise ? input.rise_capacitance : input.fall_capacitance) = charge / setup.corner.vdd;
        }

        // Measure the receiver model from the charge tables
        std::vector<driver::ReceiverCharge> charges = characterise_receiver(setup, grid.slews, arc.pin, report.state);
        input.receiver = receiver_capacitance_from_charge(charges.at(0), charges.at(1), setup.header.thresholds);
        inputs.push_back(input);
        result.arcs.push_back(report);
        std::cerr << "characterised " << setup.cell.name << " " << arc.pin << " at " << setup.corner.name << "\n";
    }
    model.pins = inputs;
    model.pins.push_back(output);
    return result;
}

std::string characterisation_report(const Setup& setup, const Grid& grid, const CellResult& result,
                                    const std::string& generated_by) {
    std::ostringstream out;
    out << "# Characterisation report of " << setup.cell.name << " at " << setup.corner.name << ".\n";
    out << "# Generated by " << generated_by << ". Do not edit.\n";
    out << "corner " << setup.corner.name << " " << setup.corner.model_section << " "
        << format_number(setup.corner.vdd) << " V " << format_number(setup.corner.temperature) << " C\n";
    out << "kit_header " << setup.corner.kit_liberty << "\n";
    out << "input_transition_ns";
    for (double slew : grid.slews) out << ' ' << format_number(slew * 1e9);
    out << "\noutput_capacitance_pF";
    for (double load : grid.loads) out << ' ' << format_number(load * 1e12);
    out << "\n";
    out << "# receiver_capacitance1 is the charge into the pin from the start of the input ramp to the delay\n"
           "# threshold over that voltage, and receiver_capacitance2 the charge from there to the settled end\n"
           "# over the rest of the swing, both from the receiver charge tables at every grid slew.\n";
    out << "receiver_output_load_pF " << format_number(receiver_output_load * 1e12) << " (output open)\n";
    out << "# Each arc without when holds, at every grid point, the largest delay and the largest slew over the\n"
           "# side states that sensitise its pin. Its state is the one of the largest delay sum over the grid, in\n"
           "# which the pin capacitance and the receiver model are measured.\n";
    for (const auto& arc : result.arcs) {
        out << "arc " << arc.arc.pin << " -> " << setup.cell.output << " " << sense_name(arc.arc.sense)
            << " state " << (arc.state.empty() ? "none" : state_text(arc.state)) << "\n";
        for (const auto& candidate : arc.candidates) out << "  candidate " << candidate << "\n";
        for (const auto& when : arc.when_arcs)
            out << "  when_arc " << sense_name(when.sense) << " state " << state_text(when.state) << " when "
                << when_text(when.state) << " sum " << format_number(when.delay_sum * 1e9) << " ns\n";
    }
    return out.str();
}

void read_report_arcs(const std::string& text, const std::string& file_name,
                      const std::function<bool(const ReportArc&)>& visit) {
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::vector<std::string> words = split_whitespace(line);
        if (words.empty() || words[0] != "arc") continue;
        ReportArc arc;
        arc.where = file_name + ":" + std::to_string(number);
        if (words.size() < 7 || words[2] != "->" || words[5] != "state")
            throw Error(arc.where + ": garbled arc line, expected 'arc PIN -> OUTPUT SENSE state STATE'");
        arc.pin = words[1];
        arc.output = words[3];
        arc.sense = words[4];
        arc.state.assign(words.begin() + 6, words.end());
        if (!visit(arc)) return;
    }
}

std::vector<WhenArc> report_when_arcs(const std::string& text, const std::string& file_name, const std::string& pin) {
    std::vector<WhenArc> arcs;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(stream, line)) {
        ++number;
        std::vector<std::string> words = split_whitespace(line);
        if (words.empty()) continue;
        if (words[0] == "arc") inside = words.size() > 1 && words[1] == pin;
        if (words[0] != "when_arc" || !inside) continue;

        // Read 'when_arc SENSE state STATE... when WHEN sum S ns'
        std::string where = file_name + ":" + std::to_string(number);
        auto when_word = std::find(words.begin(), words.end(), "when");
        if (words.size() < 8 || words[2] != "state" || when_word == words.end() || words.end() - when_word != 5 ||
            *(when_word + 2) != "sum" || *(when_word + 4) != "ns")
            throw Error(where + ": garbled when_arc line, expected 'when_arc SENSE state STATE when WHEN sum S ns'");
        WhenArc arc;
        if (words[1] == "positive_unate") arc.sense = Sense::positive_unate;
        else if (words[1] == "negative_unate") arc.sense = Sense::negative_unate;
        else throw Error(where + ": when arc sense '" + words[1] + "' is not unate");
        ReportArc state_words;
        state_words.where = where;
        state_words.state.assign(words.begin() + 3, when_word);
        arc.state = report_arc_state(state_words);
        if (arc.state.empty()) throw Error(where + ": a when arc needs a side state");
        arc.delay_sum = parse_number(*(when_word + 3), where + ": sum") * 1e-9;
        arcs.push_back(arc);
    }
    return arcs;
}

PinState report_arc_state(const ReportArc& arc) {
    PinState state;
    if (arc.state.size() == 1 && arc.state[0] == "none") return state;
    for (const auto& word : arc.state) {
        std::vector<std::string> pair = split(word, '=');
        if (pair.size() != 2 || pair[0].empty() || (pair[1] != "0" && pair[1] != "1"))
            throw Error(arc.where + ": side state '" + word + "' is not PIN=0 or PIN=1");
        state[pair[0]] = pair[1] == "1";
    }
    return state;
}

std::string deck_connections(const Setup& setup, const std::string& switching_pin, const std::string& input_prefix) {
    std::string text;
    for (const auto& port : setup.ports) {
        std::string node;
        if (port == "VDD") node = "vdd";
        else if (port == "VSS") node = "vss";
        else if (port == setup.cell.output) node = "out";
        else if (port == switching_pin) node = "in";
        else if (std::find(setup.cell.inputs.begin(), setup.cell.inputs.end(), port) != setup.cell.inputs.end())
            node = input_prefix + port;
        else throw Error(setup.cell.name + ": netlist port " + port + " is not in the cell table");
        if (!text.empty()) text += ' ';
        text += node;
    }
    return text;
}

double arc_bound(double simulated) { return std::max(0.05 * std::fabs(simulated), 2e-12); }

double share_of_arc_bound(double table_value, double simulated) {
    return std::fabs(table_value - simulated) / arc_bound(simulated);
}

std::vector<MidpointError> midpoint_scan(const Setup& setup, const Grid& grid, const CellResult& result) {
    const liberty::Pin* output = nullptr;
    for (const auto& pin : result.model.pins)
        if (pin.direction == "output") output = &pin;
    if (!output) throw Error(setup.cell.name + ": the model has no output pin");

    // Centre of every grid cell
    Grid centres = cell_centres(grid);
    auto indices = every_point(centres);

    std::vector<MidpointError> rows;
    for (const auto& report : result.arcs) {
        // Scan each when arc in its state, or the arc without when against the worst of its states
        bool dependent = !report.when_arcs.empty();
        std::vector<std::vector<PinState>> groups;
        if (dependent)
            for (const auto& when : report.when_arcs) groups.push_back({when.state});
        else
            groups.push_back(report.arc.states);
        for (const auto& group : groups) {
            std::string when = dependent ? when_text(group.front()) : "";
            const liberty::Timing* timing = nullptr;
            for (const auto& candidate : output->timings)
                if (candidate.related_pin == report.arc.pin && candidate.when == when) timing = &candidate;
            if (!timing) throw Error(setup.cell.name + ": no timing for " + report.arc.pin);

            for (bool input_rise : {true, false}) {
                // Keep the largest delay and slew of the group at each centre
                std::map<std::string, double> values;
                bool rise = true;
                for (const auto& state : group) {
                    Arc arc = arc_in_state(setup.cell, report.arc, state);
                    rise = output_rises(arc, input_rise);
                    for (const auto& [name, value] :
                         sweep_delays(setup, arc, state, input_rise, centres, indices, grid.largest_output_slew)) {
                        auto kept = values.emplace(name, value).first;
                        kept->second = std::max(kept->second, value);
                    }
                }
                const liberty::Table& delay = rise ? timing->cell_rise : timing->cell_fall;
                const liberty::Table& slew = rise ? timing->rise_transition : timing->fall_transition;
                std::string arc_name = report.arc.pin + "->" + setup.cell.output + (when.empty() ? "" : " when " + when);
                for (const auto& [i, j] : indices) {
                    double x = centres.slews[i], y = centres.loads[j];
                    double simulated_delay = values.at("delay_" + point_id(i, j));
                    double simulated_slew = values.at("slew_" + point_id(i, j));
                    double table_delay = liberty::lookup(delay, x, y).value;
                    double table_slew = liberty::lookup(slew, x, y).value;
                    rows.push_back({arc_name + (rise ? " cell_rise" : " cell_fall"), x, y, table_delay, simulated_delay,
                                    share_of_arc_bound(table_delay, simulated_delay)});
                    rows.push_back({arc_name + (rise ? " rise_transition" : " fall_transition"), x, y, table_slew,
                                    simulated_slew, share_of_arc_bound(table_slew, simulated_slew)});
                }
            }
        }
    }
    return rows;
}

std::vector<MidpointError> worst_by_table(const std::vector<MidpointError>& rows) {
    std::vector<MidpointError> worst;
    for (const auto& row : rows) {
        auto found = std::find_if(worst.begin(), worst.end(), [&](const MidpointError& kept) { return kept.table == row.table; });
        if (found == worst.end()) worst.push_back(row);
        else if (row.share_of_bound > found->share_of_bound) *found = row;
    }
    return worst;
}

double share_over_table(double table_value, double simulated) {
    return (simulated - table_value) / arc_bound(simulated);
}

namespace {

// Hold one library axis to the grid's, to the digits the library carries.
void check_axis(const std::vector<double>& library, const std::vector<double>& grid, const std::string& what) {
    bool same = library.size() == grid.size();
    for (std::size_t k = 0; same && k < grid.size(); ++k)
        same = std::fabs(library[k] - grid[k]) <= 1e-5 * std::fabs(grid[k]);
    if (!same) throw Error(what + " is not the recorded grid's");
}

}  // namespace

std::vector<BoundPoint> bound_scan(const Setup& setup, const Grid& grid, const liberty::StageLibrary& library,
                                   const std::vector<std::string>& pins) {
    // Grid points and the centre of every grid cell
    auto grid_points = every_point(grid);
    Grid centres = cell_centres(grid);
    auto centre_points = every_point(centres);

    std::vector<BoundPoint> rows;
    for (const std::string& pin : pins) {
        const auto arcs = find_arcs(setup.cell);
        auto found = std::find_if(arcs.begin(), arcs.end(), [&](const Arc& arc) { return arc.pin == pin; });
        if (found == arcs.end()) throw Error(setup.cell.name + " has no input " + pin);

        // Read the arc without when, both output edges
        std::map<bool, liberty::StageArc> tables;
        for (bool rise : {true, false}) {
            liberty::StageArc arc = liberty::read_arc(library, setup.cell.name, pin, setup.cell.output, rise);
            std::string what = library.file + ": " + pin + "->" + setup.cell.output + (rise ? " rise" : " fall");
            for (const liberty::Table* table : {&arc.delay, &arc.slew}) {
                check_axis(table->index_1, grid.slews, what + " slew index");
                check_axis(table->index_2, grid.loads, what + " load index");
            }
            tables.emplace(rise, arc);
        }

        for (const PinState& state : found->states) {
            Arc unate = arc_in_state(setup.cell, *found, state);
            std::string state_name = state.empty() ? "none" : state_text(state);
            for (bool input_rise : {true, false}) {
                bool rise = output_rises(unate, input_rise);
                const liberty::StageArc& arc = tables.at(rise);
                std::string name = pin + "->" + setup.cell.output;
                for (bool on_grid : {true, false}) {
                    const Grid& points = on_grid ? grid : centres;
                    const auto& indices = on_grid ? grid_points : centre_points;
                    auto values = sweep_delays(setup, unate, state, input_rise, points, indices, grid.largest_output_slew);
                    for (const auto& [i, j] : indices) {
                        double x = points.slews[i], y = points.loads[j];
                        for (bool delay : {true, false}) {
                            double simulated = values.at((delay ? "delay_" : "slew_") + point_id(i, j));
                            double table = liberty::lookup(delay ? arc.delay : arc.slew, x, y).value;
                            std::string figure = delay ? (rise ? " cell_rise" : " cell_fall")
                                                       : (rise ? " rise_transition" : " fall_transition");
                            rows.push_back({name + figure, state_name, x, y, table, simulated,
                                            share_over_table(table, simulated)});
                        }
                    }
                }
            }
        }
    }
    return rows;
}

std::vector<BoundPoint> worst_by_state(const std::vector<BoundPoint>& rows) {
    std::vector<BoundPoint> worst;
    for (const auto& row : rows) {
        auto found = std::find_if(worst.begin(), worst.end(), [&](const BoundPoint& kept) {
            return kept.table == row.table && kept.state == row.state;
        });
        if (found == worst.end()) worst.push_back(row);
        else if (row.share_of_bound > found->share_of_bound) *found = row;
    }
    return worst;
}

}  // namespace gupi::charz
