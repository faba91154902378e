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
    std::vector<std::string> corners;  // empty for every kit corner
    std::string run_dir = "build/runs/corners";
};

// Exit code, 1 when any corner is unconfirmed
int run(const Options& options);

// ---------------------------------------------------------------------------
// Liberty corners
// ---------------------------------------------------------------------------

// sections measured at every corner
const std::vector<std::string>& device_sections();

// Every section must set exactly the parameters of mos_tt, because a
// switching session loads mos_tt and alterparam reaches only what it defines.
void check_device_sections(const std::map<std::string, spice::ModelSection>& sections,
                           const std::string& path);

// typ, slow, fast to mos_tt, mos_ss, mos_ff
std::string section_for(const std::string& word);

// sg13g2_stdcell_slow_1p08V_125C gives {slow_1p08V_125C, slow, 1.08, 125}
struct LibraryName {
    std::string corner;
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

// nom_voltage, nom_temperature and the default operating conditions must
// agree with the library name.
Corner read_corner(const liberty::Header& header);

Corner read_corner_file(const std::string& path);

// ---------------------------------------------------------------------------
// IDSAT deck
// ---------------------------------------------------------------------------

// both devices, one section, one supply and temperature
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

// Without a section no corner switch is sent, so the deck's own section,
// supply and temperature are measured.
std::vector<std::string> point_commands(size_t index, const Point& point,
                                        const spice::ModelSection* section);

// idsat deck with its control block
std::string render_idsat_deck(const std::string& section, double vdd, double temp_c,
                              const std::vector<std::string>& control);

// One ngspice session loaded with mos_tt that visits every point in turn.
std::string session_deck(const std::vector<Point>& points,
                         const std::map<std::string, spice::ModelSection>& sections);

// A deck that loads the point's section, supply and temperature directly.
std::string direct_deck(const Point& point);

struct Output {
    int status = 0;
    std::string out;       // standard output
    std::string out_path;  // where it was written
    std::string err;
    double seconds = 0.0;  // wall time
};

void require_ngspice();

// ngspice -b DECK in RUN_DIR beside the kit's .spiceinit. PDK is set to
// ihp-sg13g2 for the run, because the machine's default names another kit.
Output run_ngspice(const std::string& run_dir, const std::string& deck_name,
                   const std::string& deck_text);

// IDSAT of every point, in the order given. A line whose |Vgs|, |Vds| or
// temperature differs from its point's is refused.
std::vector<Idsat> read_points(const Output& output, const std::vector<Point>& points);

// ---------------------------------------------------------------------------
// Decision
// ---------------------------------------------------------------------------

struct Verdict {
    bool confirmed = false;
    std::string reason;  // empty when confirmed
};

// The paired section must give the lowest (slow) or highest (fast) IDSAT
// for both devices. A tie with another section is unconfirmed.
Verdict judge_pairing(const std::string& word, const std::string& section,
                      const std::map<std::string, Idsat>& by_section);

// slow at 0.9 and fast at 1.1 times the typical supply
struct Family {
    std::string slow;
    std::string typ;
    std::string fast;
};
std::vector<Family> supply_families(const std::vector<Corner>& corners);

// slow below typical below fast, each at its own corner, both devices
Verdict judge_order(const Family& family, const std::map<std::string, Idsat>& own);

}  // namespace dapath::corners
