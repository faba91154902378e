// ---------------------------------------------------------------------------
// test_sdf.cpp  SDF read-back of the conditional xor2_1 arcs
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "correlate/column_d.hpp"
#include "helpers.hpp"
#include "liberty/library.hpp"
#include "liberty/writer.hpp"
#include "place/place.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>

using namespace dapath;
using namespace dapath::correlate;
using dapath::test_helpers::contains;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kCases   = test_helpers::test_folder() + "/cases/sdf/";
const std::string kRecord  = project_root() + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib";
const std::string kXor     = "sg13g2_xor2_1";

// ---------------------------------------------------------------------------
// Liberty
// ---------------------------------------------------------------------------

// The xor2_1 of the old arc order written again by the writer, with its
// arcs in `order` of that file's indices
std::string rewritten(const std::vector<size_t>& order)
{
    liberty::Library library = liberty::read_library(kCases + "xor_record_order.lib", {kXor});
    liberty::Cell cell = *library.cell(kXor);
    std::vector<liberty::Arc> arcs;
    for (size_t index : order)
        arcs.push_back(cell.arcs.at(index));
    cell.arcs = arcs;
    liberty::WriteOptions options;
    options.library_name = "dapath_sg13g2_typ_1p20V_25C";
    options.run_name = "test_sdf";
    options.generator = "test_sdf.cpp";
    return liberty::write_library(library.header, {cell}, options);
}

// related pin and when of each arc of the written cell, in file order
std::vector<std::string> arc_order(const std::string& text)
{
    fs::path folder = fresh_folder("sdf_order");
    write_file((folder / "xor.lib").string(), text);
    liberty::Library library = liberty::read_library((folder / "xor.lib").string());
    std::vector<std::string> order;
    for (const liberty::Arc& arc : library.cell(kXor)->arcs)
        order.push_back(arc.related_pin + " " + (arc.when.empty() ? "-" : arc.when));
    fs::remove_all(folder);
    return order;
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

struct RoundTrip {
    std::map<int, std::vector<Point>> first;  // timed from the Liberty, SDF written
    std::map<int, std::vector<Point>> again;  // timed from that SDF
};

std::map<int, std::vector<Point>> session(const fs::path& folder, const std::string& liberty, const std::string& pin,
                                          int level, bool read)
{
    const std::string command = fmt::format(
        "DAPATH_LIBERTY='{}' DAPATH_SDF=xor.sdf DAPATH_PIN={} DAPATH_LEVEL={} DAPATH_READ={} "
        "timeout 60 sta -no_init -no_splash -exit '{}round_trip.tcl' </dev/null",
        liberty, pin, level, read ? 1 : 0, kCases);
    Outcome outcome = run_in(folder, command);
    const std::string where = fmt::format("{} {}={} {}", pin, pin == "A" ? "B" : "A", level, read ? "SDF" : "Liberty");
    if (outcome.status != 0)
        throw Error(fmt::format("{}: sta exited with {}:\n{}", where, outcome.status, outcome.output));
    auto warnings = place::warnings_of(outcome.output);
    if (!warnings.empty())
        throw Error(where + ": " + warnings.front());
    return read_points(outcome.output, where);
}

RoundTrip round_trip(const std::string& liberty, const std::string& pin, int level)
{
    fs::path folder = fresh_folder("sdf_round_trip");
    RoundTrip trip;
    trip.first = session(folder, liberty, pin, level, false);
    if (!fs::is_regular_file(folder / "xor.sdf"))
        throw Error("no SDF written in " + folder.string());
    trip.again = session(folder, liberty, pin, level, true);
    fs::remove_all(folder);
    return trip;
}

// arrival at x, ns; path 0 starts with a rising input, path 1 falling
double arrival(const std::map<int, std::vector<Point>>& points, int id, bool output_rise)
{
    const std::vector<Point>& list = points.at(id);
    if (list.empty() || list.back().pin != "x" || list.back().rise != output_rise)
        throw Error(fmt::format("path {} does not end at x {}", id, output_rise ? "rise" : "fall"));
    return list.back().arrival;
}

}  // namespace

// ---------------------------------------------------------------------------
// arc order
// ---------------------------------------------------------------------------

TEST(SdfArcOrder, BareArcFollowsTheConditionalArcsOfItsPin)
{
    // old order: A !B, A bare, A B, B !A, B bare, B A
    const std::vector<std::string> expected = {"A !B", "A B", "A -", "B !A", "B A", "B -"};
    EXPECT_EQ(arc_order(rewritten({0, 1, 2, 3, 4, 5})), expected);
    EXPECT_EQ(arc_order(rewritten({1, 0, 2, 4, 3, 5})), expected);
    EXPECT_EQ(arc_order(rewritten({0, 2, 1, 3, 5, 4})), expected);
}

TEST(SdfArcOrder, RelatedPinsKeepTheirOrderAndConditionalArcsTheirs)
{
    // B before A, and each pin's conditional arcs swapped
    const std::vector<std::string> expected = {"B A", "B !A", "B -", "A B", "A !B", "A -"};
    EXPECT_EQ(arc_order(rewritten({4, 5, 3, 1, 2, 0})), expected);
    EXPECT_EQ(arc_order(rewritten({5, 4, 3, 2, 0, 1})), expected);
}

// ---------------------------------------------------------------------------
// read-back in OpenSTA
// ---------------------------------------------------------------------------

// Every side level and input edge of both pins reads back from the SDF of a
// Liberty that the writer orders.
TEST(SdfReadBack, WrittenXorGivesEveryArcBack)
{
    fs::path folder = fresh_folder("sdf_written");
    const std::string liberty = (folder / "xor.lib").string();
    write_file(liberty, rewritten({0, 1, 2, 3, 4, 5}));
    for (const std::string pin : {"A", "B"})
        for (int level : {0, 1}) {
            RoundTrip trip = round_trip(liberty, pin, level);
            for (int id : {0, 1}) {
                const bool output_rise = (id == 0) != (level == 1);
                const double first = arrival(trip.first, id, output_rise);
                const double again = arrival(trip.again, id, output_rise);
                EXPECT_GT(first, 0.05) << pin << " " << level << " " << id;
                EXPECT_LE(std::fabs(again - first), kSdfAgreement)
                    << pin << " with the other pin at " << level << ", path " << id << ": " << first * 1e3
                    << " ps from the Liberty, " << again * 1e3 << " ps from the SDF";
            }
        }
    fs::remove_all(folder);
}

// OpenSTA 3.1.0 writes a pin pair's IOPATHs in the reverse of the Liberty
// order, and its reader puts an IOPATH without COND on every arc of the
// pair. The library of record of run 20261220T121134Z-b686a5f lists the bare
// arc between the two conditional ones, so the COND read before it loses
// its values: with the side pin high, both pins read back the bare arc's
// delay. The figures are those measured at 0.1 ns input slew and 5 fF, with
// -digits 6.
TEST(SdfReadBack, RecordOrderReadsTheBareArcWithTheSideHigh)
{
    const std::string liberty = kCases + "xor_record_order.lib";
    struct Measured {
        std::string pin;
        int level;
        double first[2];  // ps, rising and falling input
        double again[2];
    };
    const std::vector<Measured> measured = {
        {"A", 0, {128.603, 127.070}, {128.603, 127.070}},
        {"A", 1, {91.394, 107.260}, {127.070, 128.603}},
        {"B", 0, {126.907, 121.178}, {126.907, 121.178}},
        {"B", 1, {87.095, 97.295}, {121.178, 126.907}},
    };
    for (const Measured& row : measured) {
        RoundTrip trip = round_trip(liberty, row.pin, row.level);
        for (int id : {0, 1}) {
            const bool output_rise = (id == 0) != (row.level == 1);
            const double first = arrival(trip.first, id, output_rise) * 1e3;
            const double again = arrival(trip.again, id, output_rise) * 1e3;
            EXPECT_NEAR(first, row.first[id], 0.01) << row.pin << " " << row.level << " " << id;
            EXPECT_NEAR(again, row.again[id], 0.01) << row.pin << " " << row.level << " " << id;
            if (row.level == 1)
                EXPECT_GT(again - first, 20.0) << row.pin << " " << id;
            else
                EXPECT_LE(std::fabs(again - first), kSdfAgreement * 1e3) << row.pin << " " << id;
        }
    }
}

TEST(SdfReadBack, BrokenRunFails)
{
    fs::path folder = fresh_folder("sdf_broken");
    // no SDF to read
    EXPECT_TRUE(contains(test_helpers::error_of([&] { session(folder, kRecord, "A", 1, true); }), "sta exited"));
    // a Liberty without the cell
    liberty::Library inverter = liberty::read_library(kRecord, {"sg13g2_inv_1"});
    liberty::WriteOptions options;
    options.library_name = "dapath_sg13g2_typ_1p20V_25C";
    options.run_name = "test_sdf";
    options.generator = "test_sdf.cpp";
    write_file((folder / "empty.lib").string(), liberty::write_library(inverter.header, inverter.cells, options));
    EXPECT_NE(test_helpers::error_of([&] { session(folder, (folder / "empty.lib").string(), "A", 1, false); }),
              "no error");
    // a path that ends elsewhere
    std::map<int, std::vector<Point>> points = {{0, {{"u0/X", true, 0.1, 0.05}}}};
    EXPECT_TRUE(contains(test_helpers::error_of([&] { arrival(points, 0, true); }), "does not end at x"));
    EXPECT_TRUE(contains(test_helpers::error_of([&] { arrival({{0, {{"x", false, 0.1, 0.05}}}}, 0, true); }),
                         "does not end at x"));
    fs::remove_all(folder);
}
