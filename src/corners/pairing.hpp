// ---------------------------------------------------------------------------
// pairing.hpp  Liberty corners paired with device sections by IDSAT
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "liberty/library.hpp"
#include "spice/models.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::corners {

struct Options {
    std::string out_dir = "build/corners";
    std::vector<std::string> corners;  // empty: every kit corner
    std::string run_dir = "build/runs/corners";
};

// Returns the process exit code: 0 when every corner is confirmed, 1
// otherwise. Throws Error on bad input or a failed ngspice session.
int run(const Options& options);

// ---------------------------------------------------------------------------
// Liberty corners
// ---------------------------------------------------------------------------

// The five sections of cornerMOSlv.lib that every corner is measured with.
const std::vector<std::string>& device_sections();

// Every section of device_sections() must be present and set the same
// parameters as mos_tt, the section a switching session loads. Throws Error
// naming the file, and the section's line where there is one.
void check_device_sections(const std::map<std::string, spice::ModelSection>& sections,
                           const std::string& path);

// typ -> mos_tt, slow -> mos_ss, fast -> mos_ff; Error for another word.
std::string section_for(const std::string& word);

// sg13g2_stdcell_slow_1p08V_125C -> {slow, 1.08, 125}
struct LibraryName {
    std::string corner;  // slow_1p08V_125C
    std::string word;
    double vdd = 0.0;
    double temp_c = 0.0;
};
LibraryName parse_library_name(const std::string& name, const Location& where);

struct Corner {
    std::string name;
    std::string word;
    std::string section;
    double vdd = 0.0;
    double temp_c = 0.0;

    liberty::Text library_name;
    liberty::Value nom_voltage;
    liberty::Value nom_temperature;
    liberty::Value operating_voltage;
    liberty::Value operating_temperature;
};

// Checks that nom_voltage, nom_temperature and the default operating
// conditions agree with the library name, and pairs the process word with
// its section. Throws Error with file:line on any disagreement.
Corner read_corner(const liberty::Header& header);

// parse_file, read_header and read_corner on one Liberty file.
Corner read_corner_file(const std::string& path);

// ---------------------------------------------------------------------------
// IDSAT deck
// ---------------------------------------------------------------------------

// One measurement: both devices with one section at one supply and
// temperature. The label names the point on its result lines.
struct Point {
    std::string label;
    std::string section;
    double vdd = 0.0;
    double temp_c = 0.0;
};

struct Idsat {
    double nmos = 0.0;  // uA per um
    double pmos = 0.0;
};

// Control lines that measure one point. With a section given, the corner
// switch runs first; without one, the deck's own corner is measured.
std::vector<std::string> point_commands(size_t index, const Point& point,
                                        const spice::ModelSection* section);

// The deck template with its section, vdd, temperature and control block
// replaced. Throws Error naming the template when a line is not found once.
std::string render_idsat_deck(const std::string& template_text, const std::string& template_name,
                              const std::string& section, double vdd, double temp_c,
                              const std::vector<std::string>& control);

// decks/idsat.sp in the source tree
std::string idsat_template_path();

// One ngspice session loaded with mos_tt that visits every point in turn.
std::string session_deck(const std::string& template_text, const std::string& template_name,
                         const std::vector<Point>& points,
                         const std::map<std::string, spice::ModelSection>& sections);

// A deck that loads the point's section, supply and temperature directly.
std::string direct_deck(const std::string& template_text, const std::string& template_name,
                        const Point& point);

struct Output {
    int status = 0;
    std::string out;       // standard output
    std::string out_path;  // where it was written
    std::string err;
    double seconds = 0.0;  // wall time
};

// Throws Error naming the tool when ngspice is not on PATH.
void require_ngspice();

// ngspice -b DECK in RUN_DIR beside the kit's .spiceinit, PDK=ihp-sg13g2.
// Throws Error when ngspice is not on PATH or cannot be started.
Output run_ngspice(const std::string& run_dir, const std::string& deck_name,
                   const std::string& deck_text);

// IDSAT of every point, in the order given. Refuses a non-zero exit, a
// missing, repeated, failed or non-numeric result line, and a line whose
// |Vgs|, |Vds| or temperature differs from its point's.
std::vector<Idsat> read_points(const Output& output, const std::vector<Point>& points);

// ---------------------------------------------------------------------------
// Decision
// ---------------------------------------------------------------------------

struct Verdict {
    bool confirmed = false;
    std::string reason;  // empty when confirmed
};

// The paired section must give the lowest (slow) or highest (fast) IDSAT of
// all sections for both devices, strictly; typ must pair with mos_tt.
Verdict judge_pairing(const std::string& word, const std::string& section,
                      const std::map<std::string, Idsat>& by_section);

// A supply family: the slow corner at 0.9 and the fast corner at 1.1 times
// the typical corner's supply.
struct Family {
    std::string slow;
    std::string typ;
    std::string fast;
};
std::vector<Family> supply_families(const std::vector<Corner>& corners);

// Slow below typical below fast, each at its own section, supply and
// temperature, for both devices.
Verdict judge_order(const Family& family, const std::map<std::string, Idsat>& own);

}  // namespace dapath::corners
