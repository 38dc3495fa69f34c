// Kit Liberty header tests
#include "liberty/header.h"
#include "util/error.h"
#include "util/text.h"

#include "test_support.h"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <string>

namespace gupi::liberty {
namespace {

const std::string cases = std::string(GUPI_SOURCE_DIR) + "/tests/cases/liberty/";

const char* entry_names[] = {
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
    "time_unit",                     "capacitive_load_unit",          "voltage_unit",
    "current_unit",                  "pulling_resistance_unit",       "leakage_power_unit",
    "nom_voltage",                   "nom_temperature"};

using gupi::testing::error_of;

bool begins_with(const std::string& text, const std::string& prefix) {
    return text.rfind(prefix, 0) == 0;
}

// The good header, and its text with one entry line replaced or removed.
std::string good_text() { return read_file(cases + "header_good.lib"); }

std::string with_entry(const std::string& name, const std::string& replacement) {
    std::string result;
    bool found = false;
    for (const std::string& line : split(good_text(), '\n')) {
        std::string stripped = trim(line);
        if (starts_with(stripped, name + " ") || starts_with(stripped, name + "(")) {
            found = true;
            if (!replacement.empty()) result += "  " + replacement + "\n";
            continue;
        }
        result += line + "\n";
    }
    EXPECT_TRUE(found) << name;
    return result;
}

// Line of an entry in the good header.
int line_of(const std::string& name) {
    std::vector<std::string> lines = split(good_text(), '\n');
    for (std::size_t k = 0; k < lines.size(); ++k)
        if (starts_with(trim(lines[k]), name + " ")) return static_cast<int>(k) + 1;
    ADD_FAILURE() << name << " is not in the good header";
    return 0;
}

// Expect the text to fail at the given line of mem.lib with the fragment in the message.
void expect_header_error(const std::string& text, int line, const std::string& fragment) {
    std::string message = error_of([&] { read_kit_header_text(text, "mem.lib"); });
    EXPECT_TRUE(begins_with(message, "mem.lib:" + std::to_string(line) + ": ")) << message;
    EXPECT_NE(message.find(fragment), std::string::npos) << message;
}

void expect_unit(const Unit& unit, const std::string& text, double scale) {
    EXPECT_EQ(unit.text, text);
    EXPECT_DOUBLE_EQ(unit.scale, scale) << text;
}

TEST(LibertyHeader, ReadsKitFiles) {
    const char* root = std::getenv("PDK_ROOT");
    ASSERT_NE(root, nullptr) << "PDK_ROOT is not set";
    struct Corner {
        const char* name;
        double voltage, temperature;
    };
    const Corner corners[] = {{"sg13g2_stdcell_typ_1p20V_25C.lib", 1.2, 25},
                              {"sg13g2_stdcell_slow_1p08V_125C.lib", 1.08, 125},
                              {"sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32, -40}};
    for (const Corner& corner : corners) {
        SCOPED_TRACE(corner.name);
        std::string path = std::string(root) + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/" + corner.name;
        ASSERT_TRUE(std::filesystem::exists(path)) << path;
        KitHeader header = read_kit_header(path);
        EXPECT_EQ(header.file, path);

        const Thresholds& thresholds = header.thresholds;
        EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.5);
        EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.2);
        EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.8);
        EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.2);
        EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.8);
        EXPECT_DOUBLE_EQ(thresholds.slew_derate, 1.0);

        const Units& units = header.units;
        expect_unit(units.time, "1ns", 1e-9);
        expect_unit(units.capacitance, "1,pf", 1e-12);
        expect_unit(units.voltage, "1V", 1.0);
        expect_unit(units.current, "1uA", 1e-6);
        expect_unit(units.resistance, "1kohm", 1e3);
        expect_unit(units.leakage_power, "1pW", 1e-12);

        EXPECT_DOUBLE_EQ(header.nom_voltage, corner.voltage);
        EXPECT_DOUBLE_EQ(header.nom_temperature, corner.temperature);
    }
}

TEST(LibertyHeader, ReadsSmallHeader) {
    KitHeader header = read_kit_header(cases + "header_good.lib");
    const Thresholds& thresholds = header.thresholds;
    EXPECT_DOUBLE_EQ(thresholds.input_rise, 0.40);
    EXPECT_DOUBLE_EQ(thresholds.input_fall, 0.60);
    EXPECT_DOUBLE_EQ(thresholds.output_rise, 0.45);
    EXPECT_DOUBLE_EQ(thresholds.output_fall, 0.55);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_rise, 0.10);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_rise, 0.90);
    EXPECT_DOUBLE_EQ(thresholds.slew_lower_fall, 0.30);
    EXPECT_DOUBLE_EQ(thresholds.slew_upper_fall, 0.70);
    EXPECT_DOUBLE_EQ(thresholds.slew_derate, 0.5);
    expect_unit(header.units.time, "1ps", 1e-12);
    expect_unit(header.units.capacitance, "1,ff", 1e-15);
    expect_unit(header.units.voltage, "1mV", 1e-3);
    expect_unit(header.units.current, "1mA", 1e-3);
    expect_unit(header.units.resistance, "1ohm", 1.0);
    expect_unit(header.units.leakage_power, "1nW", 1e-9);
    EXPECT_DOUBLE_EQ(header.nom_voltage, 1.8);
    EXPECT_DOUBLE_EQ(header.nom_temperature, -40);
}

TEST(LibertyHeader, MissingEntryNamesLibraryLine) {
    std::string path = cases + "header_missing_entry.lib";
    std::string message = error_of([&] { read_kit_header(path); });
    EXPECT_EQ(message, path + ":2: missing slew_derate_from_library");
}

TEST(LibertyHeader, EachMissingEntryFails) {
    for (const char* name : entry_names) {
        SCOPED_TRACE(name);
        expect_header_error(with_entry(name, ""), 2, std::string("missing ") + name);
    }
}

TEST(LibertyHeader, GarbledValueNamesEntryLine) {
    std::string path = cases + "header_garbled_value.lib";
    std::string message = error_of([&] { read_kit_header(path); });
    EXPECT_TRUE(begins_with(message, path + ":19: nom_voltage")) << message;
    EXPECT_NE(message.find("1.8.0"), std::string::npos) << message;
}

TEST(LibertyHeader, EachGarbledEntryFails) {
    for (const char* name : entry_names) {
        SCOPED_TRACE(name);
        std::string entry = name;
        std::string garbled = entry == "capacitive_load_unit" ? entry + " (1,pq);" : entry + " : 1x5q;";
        expect_header_error(with_entry(name, garbled), line_of(name), name);
    }
}

TEST(LibertyHeader, LowerSlewJustPastUpperFails) {
    std::string path = cases + "header_slew_crossed.lib";
    std::string message = error_of([&] { read_kit_header(path); });
    EXPECT_TRUE(begins_with(message, path + ":16: slew_lower_threshold_pct_fall")) << message;
    EXPECT_NE(message.find("not below slew_upper_threshold_pct_fall"), std::string::npos) << message;
}

TEST(LibertyHeader, SlewThresholdOrder) {
    // Accept a lower threshold just below the upper
    KitHeader header = read_kit_header_text(
        with_entry("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : 89.999;"), "mem.lib");
    EXPECT_DOUBLE_EQ(header.thresholds.slew_lower_rise, 0.89999);

    // Reject equal thresholds and both swapped orders
    int rise_line = line_of("slew_lower_threshold_pct_rise");
    int fall_line = line_of("slew_lower_threshold_pct_fall");
    expect_header_error(
        with_entry("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : 90;"), rise_line,
        "not below");
    expect_header_error(
        with_entry("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_rise : 95;"), rise_line,
        "not below");
    expect_header_error(
        with_entry("slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_fall : 29.999;"), fall_line,
        "not below");
    expect_header_error(
        with_entry("slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_fall : 70;"), fall_line,
        "not below");
}

TEST(LibertyHeader, PercentageOverHundredFails) {
    std::string path = cases + "header_percent_over.lib";
    std::string message = error_of([&] { read_kit_header(path); });
    EXPECT_TRUE(begins_with(message, path + ":13: output_threshold_pct_fall")) << message;
    EXPECT_NE(message.find("outside 0..100"), std::string::npos) << message;
}

TEST(LibertyHeader, PercentageLimits) {
    const std::string name = "input_threshold_pct_rise";
    EXPECT_DOUBLE_EQ(read_kit_header_text(with_entry(name, name + " : 100;"), "mem.lib").thresholds.input_rise, 1.0);
    EXPECT_DOUBLE_EQ(read_kit_header_text(with_entry(name, name + " : 0;"), "mem.lib").thresholds.input_rise, 0.0);
    expect_header_error(with_entry(name, name + " : 100.001;"), line_of(name), "outside 0..100");
    expect_header_error(with_entry(name, name + " : -0.001;"), line_of(name), "outside 0..100");
}

TEST(LibertyHeader, DerateLimits) {
    const std::string name = "slew_derate_from_library";
    auto derate = [&](const std::string& value) {
        return read_kit_header_text(with_entry(name, name + " : " + value + ";"), "mem.lib").thresholds.slew_derate;
    };
    EXPECT_DOUBLE_EQ(derate("1"), 1.0);
    EXPECT_DOUBLE_EQ(derate("0.001"), 0.001);
    for (const char* value : {"1.001", "0", "-0.5"}) {
        SCOPED_TRACE(value);
        expect_header_error(with_entry(name, name + " : " + value + ";"), line_of(name), "outside (0, 1]");
    }
}

TEST(LibertyHeader, NominalLimits) {
    expect_header_error(with_entry("nom_voltage", "nom_voltage : 0;"), line_of("nom_voltage"), "not above 0");
    expect_header_error(with_entry("nom_temperature", "nom_temperature : -274;"), line_of("nom_temperature"),
                        "below absolute zero");
}

TEST(LibertyHeader, CapacitanceUnitForm) {
    int line = line_of("capacitive_load_unit");
    expect_header_error(with_entry("capacitive_load_unit", "capacitive_load_unit : \"1pf\";"), line,
                        "must be written as");
    expect_header_error(with_entry("capacitive_load_unit", "capacitive_load_unit (1, pf, 2);"), line,
                        "expected (number, unit)");
    expect_header_error(with_entry("capacitive_load_unit", "capacitive_load_unit (0, pf);"), line,
                        "positive number");
    expect_header_error(with_entry("time_unit", "time_unit (1, ns);"), line_of("time_unit"),
                        "must be written as");
}

TEST(LibertyHeader, ParsesUnitWords) {
    struct Case {
        const char* text;
        const char* base;
        double scale;
    };
    const Case known[] = {
        {"1s", "s", 1},          {"1ms", "s", 1e-3},      {"1us", "s", 1e-6},      {"1ns", "s", 1e-9},
        {"10ps", "s", 1e-11},    {"100fs", "s", 1e-13},   {"1pf", "f", 1e-12},     {"1ff", "f", 1e-15},
        {"1pF", "f", 1e-12},     {"1V", "V", 1},          {"1mV", "V", 1e-3},      {"1A", "A", 1},
        {"1mA", "A", 1e-3},      {"1uA", "A", 1e-6},      {"1nA", "A", 1e-9},      {"1ohm", "ohm", 1},
        {"1kohm", "ohm", 1e3},   {"1Mohm", "ohm", 1e6},   {"1W", "W", 1},          {"1mW", "W", 1e-3},
        {"1uW", "W", 1e-6},      {"1nW", "W", 1e-9},      {"1pW", "W", 1e-12},     {"1fW", "W", 1e-15},
        {" 1 ns ", "s", 1e-9}};
    for (const Case& item : known) {
        SCOPED_TRACE(item.text);
        Unit unit = parse_unit(item.text, item.base, "here");
        EXPECT_DOUBLE_EQ(unit.scale, item.scale);
        EXPECT_EQ(unit.text, trim(item.text));
    }

    // Reject unknown words, prefixes and magnitudes
    const Case unknown[] = {
        {"1nH", "s", 0},  {"1xs", "s", 0},  {"ns", "s", 0},   {"0ns", "s", 0},     {"-1ns", "s", 0},
        {"1Ms", "s", 0},  {"1kA", "A", 0},  {"1kf", "f", 0},  {"1ohms", "ohm", 0}, {"1", "V", 0},
        {"1MV", "V", 0},  {"", "W", 0},     {"1nsx", "s", 0}, {"1e999s", "s", 0}};
    for (const Case& item : unknown) {
        SCOPED_TRACE(item.text);
        std::string message = error_of([&] { parse_unit(item.text, item.base, "f.lib:4: time_unit"); });
        EXPECT_TRUE(begins_with(message, "f.lib:4: time_unit: ")) << message;
    }
}

TEST(LibertyHeader, MissingFileAndBadSyntaxFail) {
    std::string path = cases + "no_such_file.lib";
    EXPECT_NE(error_of([&] { read_kit_header(path); }).find(path), std::string::npos);
    expect_header_error("library (a) {\n  nom_voltage : 1.2\n}\n", 2, "missing ';'");
}

}  // namespace
}  // namespace gupi::liberty
