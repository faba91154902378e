// ---------------------------------------------------------------------------
// test_corners.cpp  corner pairing, model sections and the corner switch
// ---------------------------------------------------------------------------
#include "helpers.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "corners/pairing.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <functional>
#include <sstream>
#include <unistd.h>

using namespace dapath;
using namespace dapath::corners;

using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

std::string case_path(const std::string& name)
{
    return test_helpers::test_folder() + "/cases/corners/" + name;
}

// A run folder under the system temporary folder, removed with the guard
struct Scratch {
    std::string path;

    explicit Scratch(const std::string& name)
        : path((std::filesystem::temp_directory_path() /
                ("dapath_corners_" + std::to_string(getpid()) + "_" + name)).string())
    {
        std::filesystem::remove_all(path);
    }
    ~Scratch() { std::filesystem::remove_all(path); }
};

std::string line_of(const std::string& path, int number)
{
    std::istringstream in(read_file(path));
    std::string line;
    for (int i = 0; i < number && std::getline(in, line); ++i) {
    }
    return line;
}

// ---------------------------------------------------------------------------
// Model sections
// ---------------------------------------------------------------------------

TEST(ModelSections, ReadsSectionsWithTheirParameters)
{
    auto sections = spice::read_model_sections(case_path("models_good.lib"));
    ASSERT_EQ(sections.size(), 5u);
    const auto& typical = sections.at("mos_tt");
    EXPECT_EQ(typical.where.line, 5);
    ASSERT_EQ(typical.params.size(), 4u);
    EXPECT_EQ(typical.params[0].name, "dev_nmos_ctl");
    EXPECT_DOUBLE_EQ(typical.params[0].value, 1.2);
    EXPECT_EQ(typical.params[1].name, "dev_pmos_ctl");
    EXPECT_EQ(typical.params[2].name, "dev_pmos_muew");
    EXPECT_EQ(typical.params[3].name, "dev_nmos_muew");
    EXPECT_DOUBLE_EQ(typical.params[3].value, 0.5);
    EXPECT_EQ(typical.params[3].where.line, 8);
    EXPECT_DOUBLE_EQ(sections.at("mos_ss").params[0].value, 0.5);
    for (const auto& [name, section] : sections)
        for (const auto& param : section.params)
            EXPECT_NE(param.name, "global_only");
}

TEST(ModelSections, RefusesANonNumericParam)
{
    std::string message = error_of([] { spice::read_model_sections(case_path("models_bad_param.lib")); });
    EXPECT_TRUE(contains(message, "models_bad_param.lib:12")) << message;
}

TEST(ModelSections, RefusesAnUnterminatedSection)
{
    std::string message = error_of([] { spice::read_model_sections(case_path("models_unterminated.lib")); });
    EXPECT_TRUE(contains(message, "models_unterminated.lib:11")) << message;
    EXPECT_TRUE(contains(message, "mos_ss")) << message;
}

TEST(ModelSections, RefusesAMissingFile)
{
    std::string message = error_of([] { spice::read_model_sections(case_path("no_such_models.lib")); });
    EXPECT_TRUE(contains(message, "no_such_models.lib")) << message;
}

TEST(ModelSections, RefusesAMissingOrDifferentSection)
{
    auto good = spice::read_model_sections(case_path("models_good.lib"));
    EXPECT_NO_THROW(check_device_sections(good, "models_good.lib"));

    auto no_slow = spice::read_model_sections(case_path("models_no_ss.lib"));
    std::string message = error_of([&] { check_device_sections(no_slow, "models_no_ss.lib"); });
    EXPECT_TRUE(contains(message, "no section mos_ss")) << message;

    auto other = spice::read_model_sections(case_path("models_other_params.lib"));
    message = error_of([&] { check_device_sections(other, case_path("models_other_params.lib")); });
    EXPECT_TRUE(contains(message, "models_other_params.lib:19")) << message;
}

TEST(ModelSections, ReadsTheKitCornerFile)
{
    std::string path = kit::corner_models();
    auto sections = spice::read_model_sections(path);
    EXPECT_NO_THROW(check_device_sections(sections, path));
    for (const auto& name : device_sections()) {
        const auto& section = sections.at(name);
        EXPECT_GE(section.params.size(), 34u) << name;
        EXPECT_EQ(line_of(path, section.where.line), ".LIB " + name);
    }
}

TEST(CornerSwitch, AltersThenResetsThenSetsTemperature)
{
    spice::ModelSection section{"mos_ss", {{"dev_a", 0.4939, {}}, {"dev_b", 1.0, {}}}, {"x.lib", 3}};
    std::vector<std::string> expected = {
        "alterparam dev_a=0.4939", "alterparam dev_b=1", "alterparam vdd=1.08",
        "reset",                   "option temp=-40",
    };
    EXPECT_EQ(spice::corner_switch(section, 1.08, -40.0), expected);
}

TEST(CornerSwitch, RefusesAnEmptySection)
{
    spice::ModelSection empty{"mos_ss", {}, {"x.lib", 3}};
    EXPECT_THROW(spice::corner_switch(empty, 1.2, 25.0), Error);
}

// ---------------------------------------------------------------------------
// Liberty corners
// ---------------------------------------------------------------------------

TEST(LibraryName, ReadsWordSupplyAndTemperature)
{
    auto fast = parse_library_name("sg13g2_stdcell_fast_1p32V_m40C", {"x.lib", 19});
    EXPECT_EQ(fast.corner, "fast_1p32V_m40C");
    EXPECT_EQ(fast.word, "fast");
    EXPECT_DOUBLE_EQ(fast.vdd, 1.32);
    EXPECT_DOUBLE_EQ(fast.temp_c, -40.0);

    auto slow = parse_library_name("sg13g2_stdcell_slow_1p08V_125C", {"x.lib", 19});
    EXPECT_EQ(slow.word, "slow");
    EXPECT_DOUBLE_EQ(slow.vdd, 1.08);
    EXPECT_DOUBLE_EQ(slow.temp_c, 125.0);
}

TEST(LibraryName, RefusesAnotherKitOrAnUnknownWord)
{
    std::string message = error_of([] { parse_library_name("nokit_stdcell_typ_1p20V_25C", {"x.lib", 19}); });
    EXPECT_TRUE(contains(message, "x.lib:19")) << message;
    EXPECT_TRUE(contains(message, "not an sg13g2_stdcell library")) << message;

    EXPECT_THROW(parse_library_name("sg13g2_stdcell_hot_1p20V_25C", {"x.lib", 19}), Error);
    EXPECT_THROW(parse_library_name("sg13g2_stdcell_typ_1.20V_25C", {"x.lib", 19}), Error);
    EXPECT_THROW(parse_library_name("sg13g2_stdcell_typ_1p20V", {"x.lib", 19}), Error);
}

TEST(LibertyCorner, ReadsAnAgreeingHeader)
{
    Corner corner = read_corner_file(case_path("header_typ_1p20V_25C.lib"));
    EXPECT_EQ(corner.name, "typ_1p20V_25C");
    EXPECT_EQ(corner.section, "mos_tt");
    EXPECT_DOUBLE_EQ(corner.vdd, 1.2);
    EXPECT_DOUBLE_EQ(corner.temp_c, 25.0);
    EXPECT_EQ(corner.library_name.where.line, 3);
    EXPECT_EQ(corner.nom_voltage.where.line, 13);
    EXPECT_EQ(corner.nom_temperature.where.line, 12);
    EXPECT_EQ(corner.operating_temperature.where.line, 25);
    EXPECT_EQ(corner.operating_voltage.where.line, 26);

    Corner fast = read_corner_file(case_path("header_fast_1p32V_m40C.lib"));
    EXPECT_EQ(fast.section, "mos_ff");
    EXPECT_DOUBLE_EQ(fast.temp_c, -40.0);
}

TEST(LibertyCorner, RefusesANameThatDisagreesWithItsHeader)
{
    std::string message = error_of([] { read_corner_file(case_path("header_nom_voltage_disagrees.lib")); });
    EXPECT_TRUE(contains(message, "header_nom_voltage_disagrees.lib:13")) << message;
    EXPECT_TRUE(contains(message, "nom_voltage")) << message;

    message = error_of([] { read_corner_file(case_path("header_operating_temperature_disagrees.lib")); });
    EXPECT_TRUE(contains(message, "header_operating_temperature_disagrees.lib:25")) << message;
}

TEST(LibertyCorner, RefusesTheMadeUpKit)
{
    std::string message = error_of([] { read_corner_file(case_path("header_nokit.lib")); });
    EXPECT_TRUE(contains(message, "header_nokit.lib:3")) << message;
    EXPECT_TRUE(contains(message, "nokit_stdcell_typ_1p20V_25C")) << message;
}

TEST(LibertyCorner, RefusesAGarbledHeader)
{
    std::string message = error_of([] { read_corner_file(case_path("header_garbled.lib")); });
    EXPECT_TRUE(contains(message, "header_garbled.lib")) << message;
}

TEST(LibertyCorner, PairsEveryKitCorner)
{
    std::map<std::string, std::string> expected = {
        {"typ_1p20V_25C", "mos_tt"},   {"typ_1p50V_25C", "mos_tt"},   {"slow_1p08V_125C", "mos_ss"},
        {"slow_1p35V_125C", "mos_ss"}, {"fast_1p32V_m40C", "mos_ff"}, {"fast_1p65V_m40C", "mos_ff"},
    };
    std::vector<Corner> corners;
    for (const auto& name : kit::corner_names()) {
        Corner corner = read_corner_file(kit::liberty(name));
        EXPECT_EQ(corner.name, name);
        EXPECT_EQ(corner.section, expected.at(name));
        corners.push_back(corner);
    }
    auto families = supply_families(corners);
    ASSERT_EQ(families.size(), 2u);
    EXPECT_EQ(families[0].slow, "slow_1p08V_125C");
    EXPECT_EQ(families[0].fast, "fast_1p32V_m40C");
    EXPECT_EQ(families[1].slow, "slow_1p35V_125C");
    EXPECT_EQ(families[1].fast, "fast_1p65V_m40C");
}

// ---------------------------------------------------------------------------
// Pairing decision
// ---------------------------------------------------------------------------

// Five sections with slow and fast at the ends for both devices
std::map<std::string, Idsat> sections_table()
{
    return {
        {"mos_tt", {400.0, 210.0}}, {"mos_ss", {320.0, 170.0}}, {"mos_ff", {490.0, 270.0}},
        {"mos_sf", {360.0, 240.0}}, {"mos_fs", {445.0, 190.0}},
    };
}

TEST(PairingDecision, ConfirmsEachWordWithItsSection)
{
    auto table = sections_table();
    EXPECT_TRUE(judge_pairing("typ", "mos_tt", table).confirmed);
    EXPECT_TRUE(judge_pairing("slow", "mos_ss", table).confirmed);
    EXPECT_TRUE(judge_pairing("fast", "mos_ff", table).confirmed);
}

TEST(PairingDecision, SlowAtTheLimit)
{
    auto table = sections_table();

    table["mos_ss"].nmos = table["mos_sf"].nmos;
    Verdict equal = judge_pairing("slow", "mos_ss", table);
    EXPECT_FALSE(equal.confirmed);
    EXPECT_TRUE(contains(equal.reason, "mos_sf")) << equal.reason;

    table["mos_ss"].nmos = std::nextafter(table["mos_sf"].nmos, 1e9);
    EXPECT_FALSE(judge_pairing("slow", "mos_ss", table).confirmed);

    table["mos_ss"].nmos = std::nextafter(table["mos_sf"].nmos, 0.0);
    EXPECT_TRUE(judge_pairing("slow", "mos_ss", table).confirmed);
}

TEST(PairingDecision, FastAtTheLimit)
{
    auto table = sections_table();

    table["mos_ff"].pmos = table["mos_sf"].pmos;
    EXPECT_FALSE(judge_pairing("fast", "mos_ff", table).confirmed);

    table["mos_ff"].pmos = std::nextafter(table["mos_sf"].pmos, 0.0);
    EXPECT_FALSE(judge_pairing("fast", "mos_ff", table).confirmed);

    table["mos_ff"].pmos = std::nextafter(table["mos_sf"].pmos, 1e9);
    EXPECT_TRUE(judge_pairing("fast", "mos_ff", table).confirmed);
}

TEST(PairingDecision, PicksTheExtremeInBothOrders)
{
    auto table = sections_table();
    EXPECT_TRUE(judge_pairing("fast", "mos_ff", table).confirmed);
    EXPECT_FALSE(judge_pairing("fast", "mos_fs", table).confirmed);

    std::swap(table["mos_ff"], table["mos_fs"]);
    EXPECT_FALSE(judge_pairing("fast", "mos_ff", table).confirmed);

    auto slow_table = sections_table();
    EXPECT_TRUE(judge_pairing("slow", "mos_ss", slow_table).confirmed);
    EXPECT_FALSE(judge_pairing("slow", "mos_ff", slow_table).confirmed);
    std::swap(slow_table["mos_ss"], slow_table["mos_ff"]);
    EXPECT_FALSE(judge_pairing("slow", "mos_ss", slow_table).confirmed);
    EXPECT_FALSE(judge_pairing("fast", "mos_ff", slow_table).confirmed);
}

TEST(PairingDecision, NeedsBothDevices)
{
    auto nmos_only = sections_table();
    nmos_only["mos_ss"].pmos = 200.0;  // above mos_fs and mos_tt
    Verdict verdict = judge_pairing("slow", "mos_ss", nmos_only);
    EXPECT_FALSE(verdict.confirmed);
    EXPECT_TRUE(contains(verdict.reason, "pmos")) << verdict.reason;

    auto pmos_only = sections_table();
    pmos_only["mos_ss"].nmos = 380.0;  // above mos_sf
    verdict = judge_pairing("slow", "mos_ss", pmos_only);
    EXPECT_FALSE(verdict.confirmed);
    EXPECT_TRUE(contains(verdict.reason, "nmos")) << verdict.reason;
}

TEST(PairingDecision, TypicalMustPairWithTT)
{
    auto table = sections_table();
    EXPECT_FALSE(judge_pairing("typ", "mos_ss", table).confirmed);
    EXPECT_FALSE(judge_pairing("typ", "mos_sf", table).confirmed);
}

TEST(PairingDecision, RefusesAMissingOrBadValue)
{
    auto missing = sections_table();
    missing.erase("mos_fs");
    EXPECT_FALSE(judge_pairing("fast", "mos_ff", missing).confirmed);
    EXPECT_FALSE(judge_pairing("typ", "mos_tt", missing).confirmed);

    auto zero = sections_table();
    zero["mos_ss"].pmos = 0.0;
    EXPECT_FALSE(judge_pairing("slow", "mos_ss", zero).confirmed);

    auto not_a_number = sections_table();
    not_a_number["mos_sf"].nmos = std::nan("");
    EXPECT_FALSE(judge_pairing("slow", "mos_ss", not_a_number).confirmed);

    EXPECT_FALSE(judge_pairing("hot", "mos_ss", sections_table()).confirmed);
}

TEST(CornerOrder, SlowBelowTypicalBelowFast)
{
    Family family{"slow", "typ", "fast"};
    std::map<std::string, Idsat> own = {{"slow", {217.0, 121.0}}, {"typ", {401.0, 212.0}}, {"fast", {663.0, 368.0}}};
    EXPECT_TRUE(judge_order(family, own).confirmed);

    auto equal = own;
    equal["slow"].pmos = equal["typ"].pmos;
    EXPECT_FALSE(judge_order(family, equal).confirmed);
    equal["slow"].pmos = std::nextafter(equal["typ"].pmos, 0.0);
    EXPECT_TRUE(judge_order(family, equal).confirmed);

    auto fast_equal = own;
    fast_equal["fast"].nmos = fast_equal["typ"].nmos;
    EXPECT_FALSE(judge_order(family, fast_equal).confirmed);

    auto swapped = own;
    std::swap(swapped["slow"], swapped["fast"]);
    EXPECT_FALSE(judge_order(family, swapped).confirmed);

    auto missing = own;
    missing.erase("typ");
    EXPECT_FALSE(judge_order(family, missing).confirmed);
}

TEST(CornerOrder, FamiliesNeedBothNeighbours)
{
    auto corner = [](std::string name, std::string word, double vdd) {
        Corner result;
        result.name = name;
        result.word = word;
        result.vdd = vdd;
        return result;
    };
    std::vector<Corner> corners = {corner("t1", "typ", 1.2), corner("s1", "slow", 1.08), corner("f1", "fast", 1.32),
                                   corner("t2", "typ", 1.5), corner("s2", "slow", 1.35)};
    auto families = supply_families(corners);
    ASSERT_EQ(families.size(), 1u);
    EXPECT_EQ(families[0].typ, "t1");
    EXPECT_EQ(families[0].slow, "s1");
    EXPECT_EQ(families[0].fast, "f1");
}

// ---------------------------------------------------------------------------
// Deck and result lines
// ---------------------------------------------------------------------------

TEST(DeckTemplate, FillsEveryField)
{
    EXPECT_EQ(spice::fill_template("* {{A}}\nR1 {{B_2}} 0 {{A}}\n", "t.sp", {{"A", "x"}, {"B_2", "n1"}}),
              "* x\nR1 n1 0 x\n");
}

TEST(DeckTemplate, InsertsValuesUnscanned)
{
    EXPECT_EQ(spice::fill_template("V1 a 0 {{A}}\n", "t.sp", {{"A", "{{B}} {vdd}"}}), "V1 a 0 {{B}} {vdd}\n");
}

TEST(DeckTemplate, RefusesAnUnfilledField)
{
    std::string message = error_of([] {
        spice::render_deck("idsat.sp", {{"SECTION", "mos_ss"}, {"VDD", "1.08"}, {"TEMP", "125"}});
    });
    EXPECT_TRUE(contains(message, "idsat.sp:")) << message;
    EXPECT_TRUE(contains(message, "{{CONTROL}} not filled")) << message;

    message = error_of([] { spice::fill_template("* one\nR1 {{NODE}} 0 1k\n", "t.sp", {}); });
    EXPECT_TRUE(contains(message, "t.sp:2")) << message;
}

TEST(DeckTemplate, RefusesAFieldTheTemplateLacks)
{
    std::string message = error_of([] {
        spice::render_deck("idsat.sp",
                           {{"SECTION", "mos_ss"}, {"VDD", "1.08"}, {"TEMP", "125"}, {"CONTROL", "op"}, {"LOAD", "1f"}});
    });
    EXPECT_TRUE(contains(message, "idsat.sp")) << message;
    EXPECT_TRUE(contains(message, "LOAD")) << message;
}

TEST(DeckTemplate, RefusesAMissingTemplate)
{
    std::string message = error_of([] { spice::render_deck("no_such_deck.sp", {}); });
    EXPECT_TRUE(contains(message, "no_such_deck.sp")) << message;
}

TEST(DeckTemplate, RefusesAGarbledPlaceholder)
{
    struct Case {
        const char* text;
        const char* says;
    };
    for (const Case& item : {Case{"* x\nR1 {{NODE} 0 1k\n", "t.sp:2"},
                             Case{"* x\nR1 {{NODE\n}} 0 1k\n", "t.sp:2"},
                             Case{"* x\n\nR1 NODE}} 0 1k\n", "t.sp:3"},
                             Case{"* x\nR1 {{node}} 0 1k\n", "t.sp:2"},
                             Case{"* x\nR1 {{}} 0 1k\n", "t.sp:2"}}) {
        std::string message = error_of([&] { spice::fill_template(item.text, "t.sp", {{"NODE", "n1"}}); });
        EXPECT_TRUE(contains(message, item.says)) << item.text << ": " << message;
    }
}

TEST(DeckTemplate, EveryDeckTakesItsFields)
{
    EXPECT_NO_THROW(spice::render_deck("arc.sp", {{"CELL", "sg13g2_inv_1"},
                                                  {"RELATED", "A"},
                                                  {"OUTPUT", "Y"},
                                                  {"STATE", "none"},
                                                  {"SIDE_SOURCES", "* no side inputs"},
                                                  {"PORTS", "A VDD VSS Y"},
                                                  {"CHARGE_FARADS", "1e-09"},
                                                  {"CHARGE_OHMS", "1e+06"}}));
    EXPECT_NO_THROW(spice::render_deck("leakage.sp",
                                       {{"CELL", "sg13g2_inv_1"}, {"INPUT_SOURCES", "V_A A 0 0"}, {"PORTS", "A VDD VSS Y"}}));
}

TEST(IdsatDeck, RendersSectionSupplyTemperatureAndControl)
{
    std::string deck = render_idsat_deck("mos_ss", 1.08, 125.0, {"op", "quit"});
    EXPECT_TRUE(contains(deck, "\n.lib cornerMOSlv.lib mos_ss\n"));
    EXPECT_TRUE(contains(deck, "\n.param vdd=1.08\n"));
    EXPECT_TRUE(contains(deck, "\n.temp 125\n"));
    EXPECT_TRUE(contains(deck, "\n.control\nop\nquit\n.endc\n"));
    EXPECT_FALSE(contains(deck, "mos_tt"));
    EXPECT_FALSE(contains(deck, "{{"));
}

TEST(IdsatDeck, SessionLoadsTypicalAndSwitches)
{
    auto sections = spice::read_model_sections(case_path("models_good.lib"));
    std::string deck = session_deck({{"slow_1p08V_125C", "mos_ss", 1.08, 125.0}}, sections);
    EXPECT_TRUE(contains(deck, "\n.lib cornerMOSlv.lib mos_tt\n"));
    EXPECT_TRUE(contains(deck, "\nalterparam vdd=1.08\nreset\noption temp=125\n")) << deck;

    std::string message = error_of([&] { session_deck({{"hot", "mos_hh", 1.2, 25.0}}, sections); });
    EXPECT_TRUE(contains(message, "mos_hh")) << message;
}

std::vector<Point> case_points()
{
    return {{"slow_1p08V_125C", "mos_ss", 1.08, 125.0}, {"slow_1p08V_125C", "mos_ff", 1.08, 125.0}};
}

Output case_output(const std::string& name)
{
    Output output;
    output.out_path = case_path(name);
    output.out = read_file(output.out_path);
    return output;
}

TEST(ResultLines, ReadsEveryPoint)
{
    auto values = read_points(case_output("idsat_good.out"), case_points());
    ASSERT_EQ(values.size(), 2u);
    EXPECT_DOUBLE_EQ(values[0].nmos, 216.7937845901);
    EXPECT_DOUBLE_EQ(values[1].pmos, 203.601041);
}

TEST(ResultLines, RefusesMissingFailedOrGarbledLines)
{
    struct Case {
        const char* file;
        const char* says;
    };
    for (const Case& item : {Case{"idsat_missing.out", "no result line for point 1"},
                             Case{"idsat_failed.out", "idsat_failed.out:19"},
                             Case{"idsat_nonnumeric.out", "idsat_nonnumeric.out:13"},
                             Case{"idsat_repeated.out", "idsat_repeated.out:13"},
                             Case{"idsat_truncated.out", "idsat_truncated.out:19"}}) {
        std::string message = error_of([&] { read_points(case_output(item.file), case_points()); });
        EXPECT_TRUE(contains(message, item.says)) << item.file << ": " << message;
    }
}

TEST(ResultLines, RefusesTheWrongSupplyOrTemperature)
{
    std::string message = error_of([] { read_points(case_output("idsat_wrong_supply.out"), case_points()); });
    EXPECT_TRUE(contains(message, "idsat_wrong_supply.out:19")) << message;
    EXPECT_TRUE(contains(message, "1.2 V")) << message;

    message = error_of([] { read_points(case_output("idsat_wrong_temperature.out"), case_points()); });
    EXPECT_TRUE(contains(message, "idsat_wrong_temperature.out:12")) << message;
    EXPECT_TRUE(contains(message, "temperature 25 C")) << message;
}

TEST(ResultLines, RefusesANonZeroExit)
{
    Output output = case_output("idsat_good.out");
    output.status = 1;
    EXPECT_THROW(read_points(output, case_points()), Error);
}

// ---------------------------------------------------------------------------
// ngspice
// ---------------------------------------------------------------------------

TEST(CornerSessions, MissingToolIsAnError)
{
    std::string saved = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", "", 1);
    Scratch folder("missing");
    std::string message = error_of([&] { run_ngspice(folder.path, "idsat.sp", "* empty\n.end\n"); });
    setenv("PATH", saved.c_str(), 1);
    EXPECT_TRUE(contains(message, "ngspice")) << message;
    EXPECT_NE(message, "no error");
}

TEST(CornerSessions, NonZeroExitIsRefused)
{
    Point point{"typ_1p20V_25C", "mos_tt", 1.2, 25.0};
    auto control = point_commands(0, point, nullptr);
    control.push_back("quit 3");
    Scratch folder("exit");
    Output output = run_ngspice(folder.path, "idsat.sp", render_idsat_deck("mos_tt", 1.2, 25.0, control));
    EXPECT_EQ(output.status, 3);
    std::string message = error_of([&] { read_points(output, {point}); });
    EXPECT_TRUE(contains(message, "status 3")) << message;
}

// The switch visits mos_ss, mos_ff and mos_ss again at 125 C; each point must
// match a deck that loads that section and temperature itself.
TEST(CornerSessions, CornerSwitchMatchesDirectDecks)
{
    auto sections = spice::read_model_sections(kit::corner_models());
    std::vector<Point> points = {{"first", "mos_ss", 1.08, 125.0},
                                 {"second", "mos_ff", 1.08, 125.0},
                                 {"third", "mos_ss", 1.08, 125.0}};

    Scratch folder("switch");
    Output session = run_ngspice(folder.path, "session.sp", session_deck(points, sections));
    auto switched = read_points(session, points);

    for (size_t i = 0; i < points.size(); ++i) {
        Output direct = run_ngspice(folder.path, "direct" + std::to_string(i) + ".sp", direct_deck(points[i]));
        Point alone = points[i];
        auto value = read_points(direct, {alone}).front();
        EXPECT_NEAR(switched[i].nmos / value.nmos, 1.0, 1e-6) << points[i].label;
        EXPECT_NEAR(switched[i].pmos / value.pmos, 1.0, 1e-6) << points[i].label;
    }
    EXPECT_LT(switched[0].nmos, switched[1].nmos);
    EXPECT_NEAR(switched[0].nmos / switched[2].nmos, 1.0, 1e-6);
}

// IDSAT from the pairing session against the Vds sweep of the same device,
// read at Vds = VDD.
TEST(CornerSessions, IdsatMatchesADcSweep)
{
    auto sections = spice::read_model_sections(kit::corner_models());

    std::vector<Point> points;
    for (const auto& section : device_sections())
        points.push_back({"typ_1p20V_25C", section, 1.2, 25.0});
    Scratch folder("sweep");
    Output session = run_ngspice(folder.path, "session.sp", session_deck(points, sections));
    double paired = read_points(session, points).front().nmos;

    std::vector<std::string> control = {
        "set numdgt=12",
        "set width=1000",
        "dc VDN 0 1.2 0.01",
        "meas dc drain find i(vdn) at=1.2",
        "let values = -unitvec(2)",
        "let values[0] = abs(drain) * 1e6",
        "let values[1] = v(tk)[0]",
        "echo -n \"@@ sweep \"",
        "print line values",
    };
    Output sweep = run_ngspice(folder.path, "sweep.sp", render_idsat_deck("mos_tt", 1.2, 25.0, control));
    ASSERT_EQ(sweep.status, 0) << sweep.err;

    double swept = -1.0, temperature = -1.0;
    std::istringstream in(sweep.out);
    std::string line;
    int found = 0;
    while (std::getline(in, line)) {
        if (line.rfind("@@ sweep ", 0) != 0)
            continue;
        std::istringstream words(line.substr(9));
        std::string name, equal, open;
        words >> name >> equal >> open >> swept >> temperature;
        ++found;
    }
    ASSERT_EQ(found, 1) << sweep.out;
    EXPECT_DOUBLE_EQ(temperature, 25.0);
    EXPECT_GT(swept, 0.0);
    EXPECT_NEAR(paired / swept, 1.0, 1e-3) << paired << " against " << swept;
}

TEST(CornerSessions, WholeRunConfirmsEveryKitCorner)
{
    Scratch out("out"), runs("run");
    Options options;
    options.out_dir = out.path;
    options.run_dir = runs.path;
    ASSERT_EQ(run(options), 0);

    std::string pairing = read_file(options.out_dir + "/pairing.csv");
    EXPECT_EQ(pairing.rfind("# run " + run_name() + "\n", 0), 0u);
    for (const auto& name : kit::corner_names())
        EXPECT_TRUE(contains(pairing, "\n" + name + ",")) << name;
    int confirmed = 0;
    std::istringstream lines(pairing);
    std::string line;
    while (std::getline(lines, line))
        if (contains(line, ",confirmed,"))
            ++confirmed;
    EXPECT_EQ(confirmed, 6);

    std::string idsat = read_file(options.out_dir + "/idsat.csv");
    EXPECT_EQ(idsat.rfind("# run ", 0), 0u);
    int rows = 0;
    std::istringstream idsat_lines(idsat);
    while (std::getline(idsat_lines, line))
        ++rows;
    EXPECT_EQ(rows, 2 + 6 * 5 * 2);
}

}  // namespace
