// ---------------------------------------------------------------------------
// test_liberty.cpp  Liberty parser and reader tests
// ---------------------------------------------------------------------------
#include "helpers.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "liberty/library.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <functional>
#include <map>
#include <unistd.h>

using namespace dapath;
using namespace dapath::liberty;

using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

std::string case_path(const std::string& name)
{
    return test_helpers::test_folder() + "/cases/liberty/" + name;
}

// small.lib with one piece of text replaced, which must occur exactly once
std::string small_with(const std::string& from, const std::string& to)
{
    std::string text = read_file(case_path("small.lib"));
    std::size_t at = text.find(from);
    if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
        throw Error("small.lib: '" + from + "' does not occur exactly once");
    return text.replace(at, from.size(), to);
}

Header header_with(const std::string& from, const std::string& to)
{
    Group tree = parse_text(small_with(from, to), "variant.lib");
    return read_header(tree, "variant.lib");
}

// small.lib variant written as variant.lib in a folder of its own
Library library_with(const std::string& from, const std::string& to)
{
    const auto* info = testing::UnitTest::GetInstance()->current_test_info();
    std::filesystem::path folder = std::filesystem::temp_directory_path() /
                                   (std::string("dapath_liberty_") + info->name() + "_" + std::to_string(getpid()));
    struct Remove {
        std::filesystem::path folder;
        ~Remove() { std::filesystem::remove_all(folder); }
    } remove{folder};

    std::string path = (folder / "variant.lib").string();
    write_file(path, small_with(from, to));
    return read_library(path);
}

std::string kit_liberty(const std::string& corner)
{
    const char* root = std::getenv("PDK_ROOT");
    if (!root || !*root)
        throw Error("PDK_ROOT is not set, so the kit Liberty cannot be read");
    return kit::liberty(corner);
}

}  // namespace

// ---------------------------------------------------------------------------
// Syntax tree
// ---------------------------------------------------------------------------

TEST(LibertyParser, SmallLibraryTree)
{
    Group tree = parse_file(case_path("small.lib"));
    EXPECT_EQ(tree.type, "library");
    ASSERT_EQ(tree.args.size(), 1u);
    EXPECT_EQ(tree.args[0], "dapath_small_typ");
    EXPECT_EQ(tree.where.line, 3);
    EXPECT_TRUE(contains(tree.where.file, "small.lib"));

    const Attribute* load = tree.attribute("capacitive_load_unit");
    ASSERT_NE(load, nullptr);
    EXPECT_TRUE(load->complex);
    EXPECT_EQ(load->values, (std::vector<std::string>{"1", "pf"}));
    EXPECT_EQ(load->where.line, 10);

    const Attribute* voltage = tree.attribute("nom_voltage");
    ASSERT_NE(voltage, nullptr);
    EXPECT_FALSE(voltage->complex);
    EXPECT_EQ(voltage->where.line, 13);
    EXPECT_EQ(tree.simple("time_unit").value_or(""), "1ns");
    EXPECT_FALSE(tree.simple("capacitive_load_unit").has_value());
    EXPECT_FALSE(tree.simple("no_such_attribute").has_value());
    EXPECT_DOUBLE_EQ(tree.number("nom_temperature"), -40.0);

    EXPECT_EQ(tree.children("cell").size(), 2u);
    EXPECT_EQ(tree.children("lu_table_template").size(), 2u);
    ASSERT_NE(tree.child("cell", "small_latch"), nullptr);
    EXPECT_EQ(tree.child("cell", "small_latch")->where.line, 107);
    EXPECT_EQ(tree.child("cell", "nokit_cell"), nullptr);
    EXPECT_EQ(tree.child("pin", "small_latch"), nullptr);
}

TEST(LibertyParser, OneLineGroupsAndLeakageLines)
{
    Group tree = parse_file(case_path("small.lib"));
    const Group* cell = tree.child("cell", "small_xor2");
    ASSERT_NE(cell, nullptr);
    auto leakage = cell->children("leakage_power");
    ASSERT_EQ(leakage.size(), 4u);
    EXPECT_TRUE(leakage[0]->args.empty());
    EXPECT_EQ(leakage[1]->where.line, 43);
    EXPECT_EQ(leakage[1]->simple("when").value_or(""), "!A&B");
    EXPECT_DOUBLE_EQ(leakage[1]->number("value"), 125.25);
}

TEST(LibertyParser, ContinuedStringAndQuotedGroupArguments)
{
    Group tree = parse_file(case_path("small.lib"));
    const Group* statetable = tree.child("cell", "small_latch")->children("statetable").at(0);
    EXPECT_EQ(statetable->args, (std::vector<std::string>{"D EN", "IQ"}));
    std::string table = statetable->simple("table").value_or("");
    EXPECT_FALSE(contains(table, "\\"));
    EXPECT_FALSE(contains(table, "\n"));
    EXPECT_TRUE(contains(table, "L H : - : L ,"));
    EXPECT_TRUE(contains(table, "- L : - : N "));

    // the line count carries on past the continued string
    const Group* pin = tree.child("cell", "small_latch")->child("pin", "EN");
    ASSERT_NE(pin, nullptr);
    EXPECT_EQ(pin->where.line, 114);
}

TEST(LibertyParser, AttributesWithoutSemicolon)
{
    Group tree = parse_text("library (x) {\n"
                            "  a : 1\n"
                            "  b : \"two words\"\n"
                            "  c (3, 4)\n"
                            "  group () { d : 5 }\n"
                            "}\n",
                            "loose.lib");
    EXPECT_DOUBLE_EQ(tree.number("a"), 1.0);
    EXPECT_EQ(tree.simple("b").value_or(""), "two words");
    EXPECT_EQ(tree.attribute("c")->values, (std::vector<std::string>{"3", "4"}));
    EXPECT_EQ(tree.attribute("c")->where.line, 4);
    EXPECT_DOUBLE_EQ(tree.groups.at(0).number("d"), 5.0);
}

TEST(LibertyParser, NumbersAndUnquotedWords)
{
    Group tree = parse_text("library (x) {\n"
                            "  small : 1e-3 ;\n"
                            "  cold : -40 ;\n"
                            "  large : 1.27008e+06 ;\n"
                            "  plus : +2.5 ;\n"
                            "  function : A + B ;\n"
                            "  word : 0_1k ;\n"
                            "}\n",
                            "numbers.lib");
    EXPECT_DOUBLE_EQ(tree.number("small"), 1e-3);
    EXPECT_DOUBLE_EQ(tree.number("cold"), -40.0);
    EXPECT_DOUBLE_EQ(tree.number("large"), 1.27008e6);
    EXPECT_DOUBLE_EQ(tree.number("plus"), 2.5);
    EXPECT_EQ(tree.simple("function").value_or(""), "A + B");
    EXPECT_EQ(tree.simple("word").value_or(""), "0_1k");
}

TEST(LibertyParser, CommentsKeepLineNumbers)
{
    Group tree = parse_text("// leading comment\n"
                            "library (x) { /* one\n"
                            "  two\n"
                            "  three */ a : 1 ; // trailing\n"
                            "  b : 2 ;\n"
                            "}\n",
                            "comments.lib");
    EXPECT_EQ(tree.where.line, 2);
    EXPECT_EQ(tree.attribute("a")->where.line, 4);
    EXPECT_EQ(tree.attribute("b")->where.line, 5);
}

// ---------------------------------------------------------------------------
// Syntax errors
// ---------------------------------------------------------------------------

TEST(LibertyParser, UnterminatedGroupNamesItsLine)
{
    std::string message = error_of([] { parse_file(case_path("unterminated_group.lib")); });
    EXPECT_TRUE(contains(message, "unterminated_group.lib:6: ")) << message;
    EXPECT_TRUE(contains(message, "unterminated group cell (open_cell)")) << message;
}

TEST(LibertyParser, UnterminatedString)
{
    std::string message = error_of([] {
        parse_text("library (x) {\n  a : 1 ;\n  b : \"open ;\n}\n", "string.lib");
    });
    EXPECT_TRUE(contains(message, "string.lib:3: unterminated string")) << message;
}

TEST(LibertyParser, UnterminatedComment)
{
    std::string message = error_of([] {
        parse_text("library (x) {\n  a : 1 ;\n\n  /* open\n}\n", "comment.lib");
    });
    EXPECT_TRUE(contains(message, "comment.lib:4: unterminated comment")) << message;
}

TEST(LibertyParser, UnterminatedParenthesis)
{
    std::string message = error_of([] { parse_text("library (x) {\n  a (1, 2\n", "paren.lib"); });
    EXPECT_TRUE(contains(message, "paren.lib:2: unterminated '('")) << message;
}

TEST(LibertyParser, UnexpectedTokens)
{
    struct Case {
        const char* text;
        const char* says;
    };
    const Case cases[] = {
        {"library (x) {\n  area 12 ;\n}\n", "bad.lib:2: unexpected"},
        {"library (x) {\n  a : 1 b : 2 ;\n}\n", "bad.lib:2: unexpected"},
        {"library (x) {\n  a : ;\n}\n", "bad.lib:2: unexpected ';'"},
        {"library (x) {\n\n  c (1, , 2) ;\n}\n", "bad.lib:3: unexpected ','"},
        {"library (x) {\n  c (1, 2,) ;\n}\n", "bad.lib:2: unexpected ')'"},
        {"library (x) {\n  : 1 ;\n}\n", "bad.lib:2: unexpected ':'"},
        {"library (x) {\n}\n}\n", "bad.lib:3: unexpected '}'"},
        {"library (x) {\n}\nlibrary (y) {\n}\n", "bad.lib:3: unexpected name 'library'"},
        {"library x {\n}\n", "bad.lib:1: unexpected name 'x'"},
        {"\n/* nothing */\n", "bad.lib:3: no library group"},
    };
    for (const Case& item : cases) {
        std::string message = error_of([&] { parse_text(item.text, "bad.lib"); });
        EXPECT_TRUE(contains(message, item.says)) << item.text << "\n-> " << message;
    }
}

TEST(LibertyParser, MissingFile)
{
    std::string path = case_path("nokit_missing.lib");
    std::string message = error_of([&] { parse_file(path); });
    EXPECT_TRUE(contains(message, path + ": cannot read")) << message;

    message = error_of([&] { read_library(path); });
    EXPECT_TRUE(contains(message, path + ": cannot read")) << message;

    message = error_of([] { parse_file(test_helpers::test_folder() + "/cases/liberty"); });
    EXPECT_TRUE(contains(message, "cannot read")) << message;
}

// ---------------------------------------------------------------------------
// Numbers
// ---------------------------------------------------------------------------

TEST(LibertyNumbers, List)
{
    Location where{"list.lib", 7};
    EXPECT_EQ(number_list("0.0186, 0.0966, 0.174", where), (std::vector<double>{0.0186, 0.0966, 0.174}));
    EXPECT_EQ(number_list(" 1e-3 ,-40 ", where), (std::vector<double>{1e-3, -40.0}));
    EXPECT_EQ(number_list("5", where), (std::vector<double>{5.0}));
    EXPECT_TRUE(number_list("  ", where).empty());
}

TEST(LibertyNumbers, ListRefusesGarbage)
{
    Location where{"list.lib", 7};
    for (const char* text : {"1, abc", "1, , 2", "1, 2,", ",1", "1 2", "nan", "inf, 1", "0x10", "1.5.2",
                             "0x1p-12", "+-1", "1e", "1, 1e999"}) {
        std::string message = error_of([&] { number_list(text, where); });
        EXPECT_TRUE(contains(message, "list.lib:7: not a number")) << text << " -> " << message;
    }
}

TEST(LibertyNumbers, GroupNumberNamesTheLine)
{
    Group tree = parse_text("library (x) {\n  a : 1 ;\n  b : abc ;\n  c (1) ;\n}\n", "number.lib");
    EXPECT_DOUBLE_EQ(tree.number("a"), 1.0);

    std::string message = error_of([&] { tree.number("b"); });
    EXPECT_TRUE(contains(message, "number.lib:3: b is not a number")) << message;

    message = error_of([&] { tree.number("c"); });
    EXPECT_TRUE(contains(message, "number.lib:4: c is not a number")) << message;

    message = error_of([&] { tree.number("d"); });
    EXPECT_TRUE(contains(message, "number.lib:1: library (x) has no attribute d")) << message;
}

// ---------------------------------------------------------------------------
// Header
// ---------------------------------------------------------------------------

TEST(LibertyHeader, SmallHeader)
{
    Group tree = parse_file(case_path("small.lib"));
    Header header = read_header(tree, case_path("small.lib"));

    EXPECT_EQ(header.library_name.value, "dapath_small_typ");
    EXPECT_EQ(header.library_name.where.line, 3);
    EXPECT_EQ(header.file.value, case_path("small.lib"));
    EXPECT_DOUBLE_EQ(header.nom_process.value, 1.0);
    EXPECT_EQ(header.nom_process.where.line, 11);
    EXPECT_DOUBLE_EQ(header.nom_temperature.value, -40.0);
    EXPECT_EQ(header.nom_temperature.where.line, 12);
    EXPECT_DOUBLE_EQ(header.nom_voltage.value, 1.2);
    EXPECT_EQ(header.nom_voltage.where.line, 13);
    EXPECT_TRUE(contains(header.nom_voltage.where.file, "small.lib"));

    EXPECT_EQ(header.default_operating_conditions.value, "small_typ");
    EXPECT_EQ(header.default_operating_conditions.where.line, 28);
    EXPECT_EQ(header.operating.name.value, "small_typ");
    EXPECT_EQ(header.operating.name.where.line, 23);
    EXPECT_DOUBLE_EQ(header.operating.process.value, 1.0);
    EXPECT_DOUBLE_EQ(header.operating.temperature.value, -40.0);
    EXPECT_EQ(header.operating.temperature.where.line, 25);
    EXPECT_DOUBLE_EQ(header.operating.voltage.value, 1.2);
    EXPECT_EQ(header.operating.voltage.where.line, 26);

    ASSERT_EQ(header.thresholds.size(), 9u);
    EXPECT_DOUBLE_EQ(header.thresholds.at("input_threshold_pct_rise").value, 50.0);
    EXPECT_EQ(header.thresholds.at("input_threshold_pct_rise").where.line, 14);
    EXPECT_DOUBLE_EQ(header.thresholds.at("slew_lower_threshold_pct_fall").value, 20.0);
    EXPECT_DOUBLE_EQ(header.thresholds.at("slew_upper_threshold_pct_rise").value, 80.0);
    EXPECT_DOUBLE_EQ(header.thresholds.at("slew_derate_from_library").value, 1.0);
    EXPECT_EQ(header.thresholds.at("slew_derate_from_library").where.line, 22);

    ASSERT_EQ(header.units.size(), 6u);
    EXPECT_EQ(header.units.at("time_unit").value, "1ns");
    EXPECT_EQ(header.units.at("time_unit").where.line, 5);
    EXPECT_EQ(header.units.at("voltage_unit").value, "1V");
    EXPECT_EQ(header.units.at("current_unit").value, "1uA");
    EXPECT_EQ(header.units.at("leakage_power_unit").value, "1pW");
    EXPECT_EQ(header.units.at("pulling_resistance_unit").value, "1kohm");
    EXPECT_EQ(header.units.at("capacitive_load_unit").value, "1,pf");
    EXPECT_EQ(header.units.at("capacitive_load_unit").where.line, 10);
}

TEST(LibertyHeader, GarbledNomVoltage)
{
    std::string path = case_path("bad_nom_voltage.lib");
    std::string message = error_of([&] { read_header(parse_file(path), path); });
    EXPECT_TRUE(contains(message, path + ":12: nom_voltage is not a number: 'abc'")) << message;

    message = error_of([&] { read_library(path); });
    EXPECT_TRUE(contains(message, path + ":12: ")) << message;
}

TEST(LibertyHeader, MissingAttributeNamesLibraryLine)
{
    std::string path = case_path("missing_attribute.lib");
    std::string message = error_of([&] { read_header(parse_file(path), path); });
    EXPECT_TRUE(contains(message, path + ":2: ")) << message;
    EXPECT_TRUE(contains(message, "nom_temperature")) << message;
}

TEST(LibertyHeader, EveryFieldIsRequired)
{
    const char* names[] = {
        "nom_process",
        "nom_voltage",
        "input_threshold_pct_rise",
        "input_threshold_pct_fall",
        "output_threshold_pct_rise",
        "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise",
        "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise",
        "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
        "time_unit",
        "voltage_unit",
        "current_unit",
        "leakage_power_unit",
        "pulling_resistance_unit",
        "capacitive_load_unit",
        "default_operating_conditions",
    };
    for (const char* name : names) {
        std::string message = error_of([&] { header_with(std::string("  ") + name, "  unrelated_attribute"); });
        EXPECT_TRUE(contains(message, "variant.lib:3: ")) << name << " -> " << message;
        EXPECT_TRUE(contains(message, name)) << name << " -> " << message;
    }
}

TEST(LibertyHeader, OperatingConditions)
{
    std::string message = error_of([] { header_with("    voltage : 1.2 ;", ""); });
    EXPECT_TRUE(contains(message, "variant.lib:23: operating_conditions (small_typ) has no attribute voltage"))
        << message;

    message = error_of([] { header_with("    temperature : -40 ;", "    temperature : cold ;"); });
    EXPECT_TRUE(contains(message, "variant.lib:25: temperature is not a number")) << message;

    message = error_of([] {
        header_with("default_operating_conditions : small_typ ;", "default_operating_conditions : nokit_typ ;");
    });
    EXPECT_TRUE(contains(message, "variant.lib:28: no operating_conditions group named nokit_typ")) << message;

    message = error_of([] { header_with("library (dapath_small_typ)", "cell (dapath_small_typ)"); });
    EXPECT_TRUE(contains(message, "variant.lib:3: expected a library group")) << message;

    message = error_of([] { header_with("library (dapath_small_typ)", "library ()"); });
    EXPECT_TRUE(contains(message, "variant.lib:3: library group must carry one name")) << message;
}

TEST(LibertyHeader, ThresholdLimits)
{
    const std::string line = "slew_upper_threshold_pct_rise : 80 ;";
    EXPECT_DOUBLE_EQ(header_with(line, "slew_upper_threshold_pct_rise : 100 ;")
                         .thresholds.at("slew_upper_threshold_pct_rise").value, 100.0);
    EXPECT_DOUBLE_EQ(header_with(line, "slew_upper_threshold_pct_rise : 0 ;")
                         .thresholds.at("slew_upper_threshold_pct_rise").value, 0.0);
    for (const char* value : {"100.001", "-0.001"}) {
        std::string message = error_of([&] {
            header_with(line, std::string("slew_upper_threshold_pct_rise : ") + value + " ;");
        });
        EXPECT_TRUE(contains(message, "variant.lib:20: slew_upper_threshold_pct_rise must lie in 0 to 100"))
            << value << " -> " << message;
    }

    const std::string derate = "slew_derate_from_library : 1 ;";
    EXPECT_DOUBLE_EQ(header_with(derate, "slew_derate_from_library : 0.001 ;")
                         .thresholds.at("slew_derate_from_library").value, 0.001);
    for (const char* value : {"1.001", "0", "-0.5"}) {
        std::string message = error_of([&] {
            header_with(derate, std::string("slew_derate_from_library : ") + value + " ;");
        });
        EXPECT_TRUE(contains(message, "variant.lib:22: slew_derate_from_library must lie in (0, 1]"))
            << value << " -> " << message;
    }
}

TEST(LibertyHeader, Units)
{
    EXPECT_EQ(header_with("time_unit : \"1ns\"", "time_unit : \"100ps\"").units.at("time_unit").value, "100ps");
    EXPECT_EQ(header_with("capacitive_load_unit (1, pf)", "capacitive_load_unit (1,ff)")
                  .units.at("capacitive_load_unit").value, "1,ff");

    struct Case {
        const char* from;
        const char* to;
        const char* says;
    };
    const Case cases[] = {
        {"time_unit : \"1ns\"", "time_unit : \"1 banana\"", "variant.lib:5: time_unit is not a Liberty unit"},
        {"time_unit : \"1ns\"", "time_unit : \"1000ns\"", "variant.lib:5: time_unit is not a Liberty unit"},
        {"time_unit : \"1ns\"", "time_unit : \"1V\"", "variant.lib:5: time_unit is not a Liberty unit"},
        {"voltage_unit : \"1V\"", "voltage_unit : \"V\"", "variant.lib:6: voltage_unit is not a Liberty unit"},
        {"capacitive_load_unit (1, pf)", "capacitive_load_unit (1, xf)", "variant.lib:10: capacitive_load_unit must be"},
        {"capacitive_load_unit (1, pf)", "capacitive_load_unit (pf)", "variant.lib:10: capacitive_load_unit must be"},
        {"capacitive_load_unit (1, pf)", "capacitive_load_unit (2, pf)", "variant.lib:10: capacitive_load_unit must be"},
        {"capacitive_load_unit (1, pf) ;", "capacitive_load_unit : 1 ;", "variant.lib:10: capacitive_load_unit must be"},
        {"current_unit : \"1uA\" ;", "current_unit (1, uA) ;", "variant.lib:7: current_unit must be a single value"},
    };
    for (const Case& item : cases) {
        std::string message = error_of([&] { header_with(item.from, item.to); });
        EXPECT_TRUE(contains(message, item.says)) << item.to << " -> " << message;
    }
}

// ---------------------------------------------------------------------------
// Cells, arcs and tables
// ---------------------------------------------------------------------------

TEST(LibertyLibrary, SmallLibraryCells)
{
    Library library = read_library(case_path("small.lib"));
    EXPECT_DOUBLE_EQ(library.header.nom_voltage.value, 1.2);
    ASSERT_EQ(library.cells.size(), 2u);

    const Cell* xor2 = library.cell("small_xor2");
    ASSERT_NE(xor2, nullptr);
    EXPECT_EQ(library.cell("nokit_cell"), nullptr);
    EXPECT_DOUBLE_EQ(xor2->area, 9.072);
    EXPECT_DOUBLE_EQ(xor2->cell_leakage_power, 120.5);
    EXPECT_EQ(xor2->where.line, 39);
    ASSERT_NE(xor2->group, nullptr);
    EXPECT_EQ(xor2->group->type, "cell");
    EXPECT_EQ(xor2->group->args.at(0), "small_xor2");

    // leakage states
    ASSERT_EQ(xor2->leakage.size(), 4u);
    EXPECT_EQ(xor2->leakage[0].when, "!A&!B");
    EXPECT_DOUBLE_EQ(xor2->leakage[0].value, 110.0);
    EXPECT_EQ(xor2->leakage[2].when, "A&!B");
    EXPECT_DOUBLE_EQ(xor2->leakage[2].value, 131.0);
    EXPECT_EQ(xor2->leakage[3].where.line, 45);

    // pins
    EXPECT_EQ(xor2->inputs(), (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(xor2->outputs(), (std::vector<std::string>{"Y"}));
    const Pin* a = xor2->pin("A");
    ASSERT_NE(a, nullptr);
    EXPECT_EQ(a->direction, "input");
    EXPECT_DOUBLE_EQ(a->capacitance, 0.0021);
    EXPECT_DOUBLE_EQ(a->rise_capacitance, 0.0022);
    EXPECT_DOUBLE_EQ(a->fall_capacitance, 0.002);
    EXPECT_DOUBLE_EQ(xor2->pin("B")->capacitance, 2.5e-3);
    EXPECT_EQ(xor2->pin("Y")->function, "(A^B)");
    EXPECT_DOUBLE_EQ(xor2->pin("Y")->max_capacitance, 0.1);
    EXPECT_EQ(xor2->pin("Z"), nullptr);
}

TEST(LibertyLibrary, ConditionalArcs)
{
    Library library = read_library(case_path("small.lib"));
    const Cell& xor2 = *library.cell("small_xor2");
    ASSERT_EQ(xor2.arcs.size(), 3u);

    const Arc& low = xor2.arcs[0];
    EXPECT_EQ(low.pin, "Y");
    EXPECT_EQ(low.related_pin, "A");
    EXPECT_EQ(low.timing_type, "combinational");
    EXPECT_EQ(low.timing_sense, "positive_unate");
    EXPECT_EQ(low.when, "!B");
    EXPECT_EQ(low.sdf_cond, "B == 1'b0");
    EXPECT_EQ(low.where.line, 60);

    const Arc& high = xor2.arcs[1];
    EXPECT_EQ(high.related_pin, "A");
    EXPECT_EQ(high.timing_sense, "negative_unate");
    EXPECT_EQ(high.when, "B");
    EXPECT_TRUE(high.sdf_cond.empty());
    EXPECT_EQ(high.where.line, 82);

    const Arc& plain = xor2.arcs[2];
    EXPECT_EQ(plain.related_pin, "B");
    EXPECT_EQ(plain.timing_sense, "non_unate");
    EXPECT_TRUE(plain.when.empty());
    EXPECT_TRUE(plain.tables.empty());
    EXPECT_EQ(plain.table("cell_rise"), nullptr);
}

TEST(LibertyLibrary, TwoDimensionalTables)
{
    Library library = read_library(case_path("small.lib"));
    const Arc& arc = library.cell("small_xor2")->arcs[0];
    ASSERT_EQ(arc.tables.size(), 2u);

    const Table* rise = arc.table("cell_rise");
    ASSERT_NE(rise, nullptr);
    EXPECT_EQ(rise->template_name, "delay_4x3");
    EXPECT_EQ(rise->where.line, 66);
    EXPECT_EQ(rise->index_1, (std::vector<double>{0.01, 0.1, 0.5, 1.5}));
    EXPECT_EQ(rise->index_2, (std::vector<double>{1e-3, 0.01, 0.1}));
    ASSERT_EQ(rise->values.size(), 4u);
    for (const auto& row : rise->values)
        ASSERT_EQ(row.size(), 3u);
    EXPECT_DOUBLE_EQ(rise->values[0][0], 0.010);
    EXPECT_DOUBLE_EQ(rise->values[0][2], 0.012);
    EXPECT_DOUBLE_EQ(rise->values[3][0], 0.040);
    EXPECT_DOUBLE_EQ(rise->values[3][2], 0.042);

    // no index in the group, so the template's is taken
    const Table* fall = arc.table("cell_fall");
    ASSERT_NE(fall, nullptr);
    EXPECT_EQ(fall->index_1, (std::vector<double>{0.01, 0.1, 0.5, 1.5}));
    EXPECT_EQ(fall->index_2, (std::vector<double>{1e-3, 0.01, 0.1}));
    ASSERT_EQ(fall->values.size(), 4u);
    EXPECT_DOUBLE_EQ(fall->values[1][2], 0.122);
    EXPECT_DOUBLE_EQ(fall->values[2][0], 0.130);
}

TEST(LibertyLibrary, OneDimensionalAndScalarTables)
{
    Library library = read_library(case_path("small.lib"));

    // both spellings of a 1-D table end as one row per index_1 entry
    const Cell* latch = library.cell("small_latch");
    ASSERT_NE(latch, nullptr);
    ASSERT_EQ(latch->arcs.size(), 1u);
    const Arc& pulse = latch->arcs[0];
    EXPECT_EQ(pulse.timing_type, "min_pulse_width");
    EXPECT_TRUE(pulse.timing_sense.empty());

    const Table* rise = pulse.table("rise_constraint");
    const Table* fall = pulse.table("fall_constraint");
    ASSERT_NE(rise, nullptr);
    ASSERT_NE(fall, nullptr);
    EXPECT_TRUE(rise->index_2.empty());
    EXPECT_EQ(rise->values, (std::vector<std::vector<double>>{{0.5}, {0.6}, {0.7}, {0.8}}));
    EXPECT_EQ(fall->values, (std::vector<std::vector<double>>{{0.9}, {1.0}, {1.1}, {1.2}}));
    EXPECT_EQ(fall->where.line, 123);

    // scalar
    const Cell* xor2 = library.cell("small_xor2");
    ASSERT_EQ(xor2->power.size(), 1u);
    const PowerArc& power = xor2->power[0];
    EXPECT_EQ(power.pin, "Y");
    EXPECT_EQ(power.related_pin, "A");
    EXPECT_TRUE(power.when.empty());
    ASSERT_EQ(power.tables.size(), 1u);
    EXPECT_EQ(power.tables[0].name, "rise_power");
    EXPECT_EQ(power.tables[0].template_name, "scalar");
    EXPECT_TRUE(power.tables[0].index_1.empty());
    EXPECT_EQ(power.tables[0].values, (std::vector<std::vector<double>>{{0.25}}));
}

TEST(LibertyLibrary, TableShapeErrors)
{
    struct Case {
        const char* from;
        const char* to;
        const char* says;
    };
    const Case cases[] = {
        {"\"0.030, 0.031, 0.032\", \\\n            \"0.040, 0.041, 0.042\"", "\"0.030, 0.031, 0.032\"",
         "variant.lib:69: cell_rise has 3 rows, index is 4x3"},
        {"\"0.030, 0.031, 0.032\"", "\"0.030, 0.031\"", "variant.lib:69: cell_rise row 3 has 2 values, index is 4x3"},
        {"\"0.030, 0.031, 0.032\"", "\"0.030, 0.031, 0.032, 0.033\"",
         "variant.lib:69: cell_rise row 3 has 4 values, index is 4x3"},
        {"\"0.030, 0.031, 0.032\"", "\"0.030, 0.0x1, 0.032\"", "variant.lib:69: not a number"},
        {"values (\"0.5, 0.6, 0.7, 0.8\")", "values (\"0.5, 0.6, 0.7\")",
         "variant.lib:121: rise_constraint values are 1x3, index_1 has 4"},
        {"values (\"0.5, 0.6, 0.7, 0.8\")", "values (\"0.5, 0.6, 0.7, 0.8, 0.9\")",
         "variant.lib:121: rise_constraint values are 1x5, index_1 has 4"},
        {"values (\"0.5, 0.6, 0.7, 0.8\")", "values (\"0.5, 0.6\", \"0.7, 0.8\")",
         "variant.lib:121: rise_constraint values are 2x2, index_1 has 4"},
        {"values (\"0.9\", \"1.0\", \"1.1\", \"1.2\")", "values (\"0.9\", \"1.0\", \"1.1\")",
         "variant.lib:125: fall_constraint values are 3x1, index_1 has 4"},
        {"values ( \"0.25\" )", "values ( \"0.25, 0.5\" )", "variant.lib:102: scalar rise_power holds 2 values"},
        {"values ( \"0.25\" )", "values ( \"\" )", "variant.lib:102: scalar rise_power holds 0 values"},
        {"rise_power (scalar) {", "rise_power (scalar) {\n          index_2 (\"1, 2\") ;",
         "variant.lib:101: rise_power has index_2 without index_1"},
        {"index_2 (\"1e-3, 0.01, 0.1\") ;\n  }", "index_2 (\"1e-3, 0.01, 0.1\") ;\n    index_3 (\"1\") ;\n  }",
         "variant.lib:67: cell_rise has index_3"},
        {"index_1 (\"0.01, 0.1, 0.5, 1.5\") ;\n          values (\"0.5, 0.6, 0.7, 0.8\")",
         "index_1 (\"\") ;\n          values (\"0.5, 0.6, 0.7, 0.8\")", "variant.lib:120: index_1 is empty"},
    };
    for (const Case& item : cases) {
        std::string message = error_of([&] { library_with(item.from, item.to); });
        EXPECT_TRUE(contains(message, item.says)) << item.to << " -> " << message;
    }
}

TEST(LibertyLibrary, CellErrors)
{
    std::string message = error_of([] { library_with("value : 131 ;", ""); });
    EXPECT_TRUE(contains(message, "variant.lib:44: leakage_power () has no attribute value")) << message;

    message = error_of([] { library_with("area : 9.072 ;", "area : big ;"); });
    EXPECT_TRUE(contains(message, "variant.lib:40: area is not a number")) << message;

    message = error_of([] { library_with("capacitance : 2.5e-3 ;", "capacitance : 2.5e-3e ;"); });
    EXPECT_TRUE(contains(message, "variant.lib:54: capacitance is not a number")) << message;

    message = error_of([] { library_with("cell (small_latch)", "cell ()"); });
    EXPECT_TRUE(contains(message, "variant.lib:107: cell group must carry one name")) << message;
}

TEST(LibertyLibrary, OnlyNamedCells)
{
    Library library = read_library(case_path("small.lib"), {"small_latch"});
    ASSERT_EQ(library.cells.size(), 1u);
    EXPECT_EQ(library.cells[0].name, "small_latch");

    std::string message = error_of([] { read_library(case_path("small.lib"), {"small_latch", "nokit_cell"}); });
    EXPECT_TRUE(contains(message, "no cell nokit_cell")) << message;
}

TEST(LibertyLibrary, CopyPointsAtItsOwnTree)
{
    Library original = read_library(case_path("small.lib"));
    Library copy = original;
    ASSERT_EQ(copy.cells.size(), 2u);
    EXPECT_EQ(copy.cells[1].group, &copy.tree.groups[0] + (original.cells[1].group - &original.tree.groups[0]));
    EXPECT_NE(copy.cells[1].group, original.cells[1].group);
    EXPECT_EQ(copy.cells[1].group->args.at(0), "small_latch");

    Library assigned;
    assigned = copy;
    EXPECT_EQ(assigned.cells[0].group->args.at(0), "small_xor2");
    EXPECT_NE(assigned.cells[0].group, copy.cells[0].group);

    const Group* before = copy.cells[0].group;
    Library moved = std::move(copy);
    EXPECT_EQ(moved.cells[0].group, before);
}

// ---------------------------------------------------------------------------
// Kit Liberty
// ---------------------------------------------------------------------------

TEST(LibertyKit, TypicalCorner)
{
    std::string path;
    ASSERT_NO_THROW(path = kit_liberty("typ_1p20V_25C")) << "PDK_ROOT must point at the kit";
    Library library = read_library(path);

    EXPECT_EQ(library.header.library_name.value, "sg13g2_stdcell_typ_1p20V_25C");
    EXPECT_DOUBLE_EQ(library.header.nom_voltage.value, 1.2);
    EXPECT_EQ(library.header.nom_voltage.where.line, 48);
    EXPECT_EQ(library.header.nom_voltage.where.file, path);
    EXPECT_DOUBLE_EQ(library.header.operating.voltage.value, 1.2);
    EXPECT_DOUBLE_EQ(library.header.operating.temperature.value, 25.0);
    EXPECT_EQ(library.header.units.at("capacitive_load_unit").value, "1,pf");
    EXPECT_EQ(library.header.units.at("time_unit").value, "1ns");

    ASSERT_NE(library.cell("sg13g2_inv_1"), nullptr);
    ASSERT_NE(library.cell("sg13g2_nand2_1"), nullptr);
    ASSERT_NE(library.cell("sg13g2_buf_8"), nullptr);

    int to_y = 0;
    for (const Arc& arc : library.cell("sg13g2_nand2_1")->arcs) {
        if (arc.pin != "Y")
            continue;
        ++to_y;
        EXPECT_EQ(arc.timing_sense, "negative_unate") << arc.related_pin;
        EXPECT_EQ(arc.timing_type, "combinational") << arc.related_pin;
        const Table* rise = arc.table("cell_rise");
        ASSERT_NE(rise, nullptr);
        EXPECT_EQ(rise->values.size(), rise->index_1.size());
        EXPECT_EQ(rise->values.at(0).size(), rise->index_2.size());
    }
    EXPECT_EQ(to_y, 2);

    const Cell* buffer = library.cell("sg13g2_buf_8");
    ASSERT_FALSE(buffer->arcs.empty());
    const Table* rise = buffer->arcs[0].table("cell_rise");
    ASSERT_NE(rise, nullptr);
    ASSERT_FALSE(rise->index_2.empty());
    EXPECT_DOUBLE_EQ(rise->index_2.back(), 2.4);
}

TEST(LibertyKit, AllSixCorners)
{
    ASSERT_NO_THROW(kit_liberty("typ_1p20V_25C")) << "PDK_ROOT must point at the kit";
    for (const std::string& corner : kit::corner_names()) {
        std::string path = kit_liberty(corner);
        Library library;
        ASSERT_NO_THROW(library = read_library(path)) << corner << ": " << error_of([&] { read_library(path); });
        EXPECT_GT(library.cells.size(), 50u) << corner;
        EXPECT_EQ(library.header.library_name.value, "sg13g2_stdcell_" + corner);
        EXPECT_EQ(library.header.thresholds.size(), 9u);
        EXPECT_EQ(library.header.units.size(), 6u);
    }
}

TEST(LibertyKit, SixHeadersGiveTheirSupply)
{
    ASSERT_NO_THROW(kit_liberty("typ_1p20V_25C")) << "PDK_ROOT must point at the kit";
    const std::map<std::string, double> supply = {
        {"typ_1p20V_25C", 1.20},   {"typ_1p50V_25C", 1.50},   {"slow_1p08V_125C", 1.08},
        {"slow_1p35V_125C", 1.35}, {"fast_1p32V_m40C", 1.32}, {"fast_1p65V_m40C", 1.65},
    };
    for (const std::string& corner : kit::corner_names()) {
        std::string path = kit_liberty(corner);
        Header header = read_header(parse_file(path), path);
        EXPECT_DOUBLE_EQ(header.nom_voltage.value, supply.at(corner)) << corner;
    }
}
