// ---------------------------------------------------------------------------
// pairing.cpp  Liberty corners paired with device sections by IDSAT
// ---------------------------------------------------------------------------
#include "corners/pairing.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/numbers.hpp"
#include "common/tool.hpp"
#include "liberty/parser.hpp"
#include "spice/deck.hpp"
#include "spice/session.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <regex>
#include <set>
#include <sstream>


namespace dapath::corners {

namespace {

const char* const kit_prefix = "sg13g2_stdcell_";

bool same(double a, double b)
{
    return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(b));
}

std::vector<std::string> split_words(const std::string& text)
{
    std::vector<std::string> words;
    std::istringstream in(text);
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string number(double value)
{
    return spice::spice_number(value);
}

// Twelve digits and a wide line keep each result on one line at full precision
std::vector<std::string> prelude()
{
    return {"set num_threads=1", "set numdgt=12", "set width=1000"};
}

}  // namespace

// ---------------------------------------------------------------------------
// Liberty corners
// ---------------------------------------------------------------------------

const std::vector<std::string>& device_sections()
{
    static const std::vector<std::string> names = {"mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"};
    return names;
}

void check_device_sections(const std::map<std::string, spice::ModelSection>& sections,
                           const std::string& path)
{
    for (const auto& name : device_sections())
        if (!sections.count(name))
            throw Error(path + ": no section " + name);

    // same parameters as mos_tt
    std::set<std::string> typical;
    for (const auto& param : sections.at("mos_tt").params)
        typical.insert(param.name);
    for (const auto& name : device_sections()) {
        std::set<std::string> own;
        for (const auto& param : sections.at(name).params)
            own.insert(param.name);
        if (own != typical)
            throw Error(sections.at(name).where.str() + ": section " + name +
                        " does not set the same parameters as mos_tt");
    }
}

std::string section_for(const std::string& word)
{
    if (word == "typ")
        return "mos_tt";
    if (word == "slow")
        return "mos_ss";
    if (word == "fast")
        return "mos_ff";
    throw Error("no device section for process word '" + word + "'");
}

LibraryName parse_library_name(const std::string& name, const Location& where)
{
    std::string prefix = kit_prefix;
    if (name.compare(0, prefix.size(), prefix) != 0)
        throw Error(where.str() + ": library " + name + " is not an sg13g2_stdcell library");

    static const std::regex pattern(R"(([a-z]+)_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C)");
    std::string corner = name.substr(prefix.size());
    std::smatch match;
    if (!std::regex_match(corner, match, pattern))
        throw Error(where.str() + ": library name " + name +
                    " is not sg13g2_stdcell_PROCESS_VOLTAGE_TEMPERATURE (for example typ_1p20V_25C)");

    LibraryName result;
    result.corner = corner;
    result.word = match[1];
    if (result.word != "typ" && result.word != "slow" && result.word != "fast")
        throw Error(where.str() + ": library " + name + " has process word '" + result.word +
                    "', not typ, slow or fast");
    result.vdd = std::stod(match[2].str() + "." + match[3].str());
    result.temp_c = std::stod(match[5].str()) * (match[4].length() ? -1.0 : 1.0);
    return result;
}

Corner read_corner(const liberty::Header& header)
{
    LibraryName name = parse_library_name(header.library_name.value, header.library_name.where);

    auto agree = [&](const liberty::Value& value, double expected, const char* what) {
        if (!same(value.value, expected))
            throw Error(value.where.str() + ": " + what + " " + number(value.value) +
                        " disagrees with " + number(expected) + " in library name " +
                        header.library_name.value + " (" + header.library_name.where.str() + ")");
    };
    agree(header.nom_voltage, name.vdd, "nom_voltage");
    agree(header.nom_temperature, name.temp_c, "nom_temperature");
    agree(header.operating.voltage, name.vdd, "operating_conditions voltage");
    agree(header.operating.temperature, name.temp_c, "operating_conditions temperature");

    Corner corner;
    corner.name = name.corner;
    corner.word = name.word;
    corner.section = section_for(name.word);
    corner.vdd = name.vdd;
    corner.temp_c = name.temp_c;
    corner.library_name = header.library_name;
    corner.nom_voltage = header.nom_voltage;
    corner.nom_temperature = header.nom_temperature;
    corner.operating_voltage = header.operating.voltage;
    corner.operating_temperature = header.operating.temperature;
    return corner;
}

Corner read_corner_file(const std::string& path)
{
    liberty::Group tree = liberty::parse_file(path);
    return read_corner(liberty::read_header(tree, path));
}

// ---------------------------------------------------------------------------
// IDSAT deck
// ---------------------------------------------------------------------------

std::vector<std::string> point_commands(size_t index, const Point& point,
                                        const spice::ModelSection* section)
{
    std::vector<std::string> lines;
    std::string tag = std::to_string(index) + " " + point.label + " " + point.section;
    lines.push_back("* " + tag);
    if (section) {
        if (section->name != point.section)
            throw Error("point " + tag + " given section " + section->name);
        auto change = spice::corner_switch(*section, point.vdd, point.temp_c);
        lines.insert(lines.end(), change.begin(), change.end());
    }
    lines.push_back("op");

    // values stay at -1 when the operating point failed
    struct Probe {
        const char* device;
        const char* current;
        const char* vds;
    };
    for (const Probe& probe : {Probe{"nmos", "i(vdn)", "v(nd)"}, Probe{"pmos", "i(vdp)", "v(VDD) - v(pd)"}}) {
        lines.push_back("let values = -unitvec(4)");
        lines.push_back(std::string("let values[0] = abs(") + probe.current + ") * 1e6");
        lines.push_back("let values[1] = v(VDD)");
        lines.push_back(std::string("let values[2] = ") + probe.vds);
        lines.push_back("let values[3] = v(tk)");
        lines.push_back("echo -n \"@@ idsat " + tag + " " + probe.device + " \"");
        lines.push_back("print line values");
    }
    lines.push_back("destroy all");
    return lines;
}

std::string render_idsat_deck(const std::string& section, double vdd, double temp_c,
                              const std::vector<std::string>& control)
{
    std::string commands;
    for (size_t i = 0; i < control.size(); ++i)
        commands += (i ? "\n" : "") + control[i];
    return spice::render_deck("idsat.sp", {{"SECTION", section},
                                           {"VDD", number(vdd)},
                                           {"TEMP", number(temp_c)},
                                           {"CONTROL", commands}});
}

std::string session_deck(const std::vector<Point>& points,
                         const std::map<std::string, spice::ModelSection>& sections)
{
    std::vector<std::string> control = prelude();
    for (size_t i = 0; i < points.size(); ++i) {
        auto section = sections.find(points[i].section);
        if (section == sections.end())
            throw Error("no device section " + points[i].section + " for point " + points[i].label);
        auto commands = point_commands(i, points[i], &section->second);
        control.insert(control.end(), commands.begin(), commands.end());
    }
    return render_idsat_deck("mos_tt", 1.2, 25.0, control);
}

std::string direct_deck(const Point& point)
{
    std::vector<std::string> control = prelude();
    auto commands = point_commands(0, point, nullptr);
    control.insert(control.end(), commands.begin(), commands.end());
    return render_idsat_deck(point.section, point.vdd, point.temp_c, control);
}

void require_ngspice()
{
    spice::require_tool("ngspice");
}

Output run_ngspice(const std::string& run_dir, const std::string& deck_name,
                   const std::string& deck_text)
{
    require_ngspice();

    std::filesystem::create_directories(run_dir);
    std::filesystem::copy_file(kit::spiceinit(), run_dir + "/.spiceinit",
                               std::filesystem::copy_options::overwrite_existing);
    write_file(run_dir + "/" + deck_name, deck_text);

    std::string stem = std::filesystem::path(deck_name).stem().string();
    Output output;
    output.out_path = run_dir + "/" + stem + ".out";
    std::string err_path = run_dir + "/" + stem + ".log";

    ToolRun run = run_tool_in(run_dir, {"ngspice", "-b", deck_name}, {{"PDK", "ihp-sg13g2"}, {"OMP_NUM_THREADS", "1"}},
                              output.out_path, err_path);
    output.status = run.status;
    output.seconds = run.seconds;

    output.out = read_file(output.out_path);
    output.err = read_file(err_path);
    return output;
}

std::vector<Idsat> read_points(const Output& output, const std::vector<Point>& points)
{
    if (output.status != 0) {
        std::string tail = output.err.substr(output.err.size() > 400 ? output.err.size() - 400 : 0);
        throw Error(output.out_path + ": ngspice exited with status " + std::to_string(output.status) +
                    (tail.empty() ? "" : "\n" + tail));
    }

    std::vector<Idsat> values(points.size());
    std::vector<Location> seen_nmos(points.size()), seen_pmos(points.size());

    std::istringstream in(output.out);
    std::string line;
    int number_of_line = 0;
    while (std::getline(in, line)) {
        ++number_of_line;
        if (line.rfind("@@ idsat", 0) != 0)
            continue;
        Location where{output.out_path, number_of_line};

        // @@ idsat INDEX LABEL SECTION DEVICE values = ( I VGS VDS TEMP )
        auto words = split_words(line);
        if (words.size() != 14 || words[6] != "values" || words[7] != "=" || words[8] != "(" ||
            words[13] != ")")
            throw Error(where.str() + ": malformed result line: " + line);

        double index_value = 0.0;
        if (!parse_number(words[2], index_value) || index_value < 0 ||
            index_value >= double(points.size()) || index_value != std::floor(index_value))
            throw Error(where.str() + ": result line for unknown point " + words[2]);
        size_t index = size_t(index_value);
        const Point& point = points[index];
        if (words[3] != point.label || words[4] != point.section)
            throw Error(where.str() + ": point " + words[2] + " is " + point.label + " " + point.section +
                        ", line says " + words[3] + " " + words[4]);

        double idsat = 0, vgs = 0, vds = 0, temp = 0;
        if (!parse_number(words[9], idsat) || !parse_number(words[10], vgs) ||
            !parse_number(words[11], vds) || !parse_number(words[12], temp))
            throw Error(where.str() + ": non-numeric value in result line: " + line);
        if (!same(vgs, point.vdd) || !same(vds, point.vdd))
            throw Error(where.str() + ": |Vgs| " + number(vgs) + " V and |Vds| " + number(vds) +
                        " V, point " + point.label + " needs " + number(point.vdd) + " V");
        if (!same(temp, point.temp_c))
            throw Error(where.str() + ": temperature " + number(temp) + " C, point " + point.label +
                        " needs " + number(point.temp_c) + " C");
        if (!(idsat > 0.0))
            throw Error(where.str() + ": failed measurement (IDSAT " + number(idsat) + ")");

        Location* seen = nullptr;
        double* slot = nullptr;
        if (words[5] == "nmos") {
            seen = &seen_nmos[index];
            slot = &values[index].nmos;
        } else if (words[5] == "pmos") {
            seen = &seen_pmos[index];
            slot = &values[index].pmos;
        } else {
            throw Error(where.str() + ": unknown device " + words[5]);
        }
        if (seen->line)
            throw Error(where.str() + ": second result for point " + words[2] + " " + words[5] +
                        " (first at line " + std::to_string(seen->line) + ")");
        *seen = where;
        *slot = idsat;
    }

    for (size_t i = 0; i < points.size(); ++i) {
        for (const auto& [seen, device] : {std::pair{&seen_nmos[i], "nmos"}, std::pair{&seen_pmos[i], "pmos"}})
            if (!seen->line)
                throw Error(output.out_path + ": no result line for point " + std::to_string(i) + " " +
                            points[i].label + " " + points[i].section + " " + device);
    }
    return values;
}

// ---------------------------------------------------------------------------
// Decision
// ---------------------------------------------------------------------------

Verdict judge_pairing(const std::string& word, const std::string& section,
                      const std::map<std::string, Idsat>& by_section)
{
    for (const auto& name : device_sections()) {
        auto found = by_section.find(name);
        if (found == by_section.end())
            return {false, "no IDSAT with " + name};
        if (!(found->second.nmos > 0.0) || !(found->second.pmos > 0.0) ||
            !std::isfinite(found->second.nmos) || !std::isfinite(found->second.pmos))
            return {false, "IDSAT with " + name + " is not a positive number"};
    }
    auto paired = by_section.find(section);
    if (paired == by_section.end())
        return {false, "no IDSAT with paired section " + section};

    if (word == "typ") {
        if (section != "mos_tt")
            return {false, "typ paired with " + section + ", not mos_tt"};
        return {true, ""};
    }
    if (word != "slow" && word != "fast")
        return {false, "unknown process word " + word};

    bool slow = word == "slow";
    for (const char* device : {"nmos", "pmos"}) {
        bool nmos = std::string(device) == "nmos";
        double own = nmos ? paired->second.nmos : paired->second.pmos;
        for (const auto& [name, idsat] : by_section) {
            if (name == section)
                continue;
            double other = nmos ? idsat.nmos : idsat.pmos;
            bool holds = slow ? own < other : own > other;
            if (!holds)
                return {false, fmt::format("{} {} IDSAT {:.6g} uA/um is not the {}, {} gives {:.6g}", section,
                                           device, own, slow ? "lowest" : "highest", name, other)};
        }
    }
    return {true, ""};
}

std::vector<Family> supply_families(const std::vector<Corner>& corners)
{
    auto near = [](double a, double b) { return std::fabs(a - b) <= 1e-6 * std::max(1.0, std::fabs(b)); };

    std::vector<Family> families;
    for (const Corner& typ : corners) {
        if (typ.word != "typ")
            continue;
        std::vector<std::string> slow, fast;
        for (const Corner& other : corners) {
            if (other.word == "slow" && near(other.vdd, 0.9 * typ.vdd))
                slow.push_back(other.name);
            if (other.word == "fast" && near(other.vdd, 1.1 * typ.vdd))
                fast.push_back(other.name);
        }
        if (slow.size() == 1 && fast.size() == 1)
            families.push_back({slow.front(), typ.name, fast.front()});
    }
    return families;
}

Verdict judge_order(const Family& family, const std::map<std::string, Idsat>& own)
{
    for (const auto& name : {family.slow, family.typ, family.fast}) {
        auto found = own.find(name);
        if (found == own.end())
            return {false, "no IDSAT at " + name};
        if (!(found->second.nmos > 0.0) || !(found->second.pmos > 0.0) ||
            !std::isfinite(found->second.nmos) || !std::isfinite(found->second.pmos))
            return {false, "IDSAT at " + name + " is not a positive number"};
    }
    const Idsat& slow = own.at(family.slow);
    const Idsat& typ = own.at(family.typ);
    const Idsat& fast = own.at(family.fast);

    for (const char* device : {"nmos", "pmos"}) {
        bool nmos = std::string(device) == "nmos";
        double low = nmos ? slow.nmos : slow.pmos;
        double middle = nmos ? typ.nmos : typ.pmos;
        double high = nmos ? fast.nmos : fast.pmos;
        if (!(low < middle))
            return {false, fmt::format("{} {} IDSAT {:.6g} is not below {} ({:.6g} uA/um)", family.slow, device,
                                       low, family.typ, middle)};
        if (!(high > middle))
            return {false, fmt::format("{} {} IDSAT {:.6g} is not above {} ({:.6g} uA/um)", family.fast, device,
                                       high, family.typ, middle)};
    }
    return {true, ""};
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

int run(const Options& options)
{
    require_ngspice();

    // corners asked for
    const auto& kit_corners = kit::corner_names();
    std::vector<std::string> wanted = options.corners.empty() ? kit_corners : options.corners;
    for (const auto& name : wanted)
        if (std::find(kit_corners.begin(), kit_corners.end(), name) == kit_corners.end())
            throw Error("unknown corner " + name);

    // Liberty headers, every kit corner, because the order test needs the
    // other members of each supply family
    std::vector<Corner> all;
    for (const auto& name : kit_corners) {
        Corner corner = read_corner_file(kit::liberty(name));
        if (corner.name != name)
            throw Error(corner.library_name.where.str() + ": library " + corner.library_name.value +
                        " in the file of corner " + name);
        all.push_back(corner);
    }
    auto families = supply_families(all);

    std::set<std::string> measured(wanted.begin(), wanted.end());
    for (const auto& family : families)
        if (measured.count(family.slow) || measured.count(family.typ) || measured.count(family.fast))
            measured.insert({family.slow, family.typ, family.fast});
    std::vector<Corner> corners;
    for (const auto& corner : all)
        if (measured.count(corner.name))
            corners.push_back(corner);

    // device sections
    std::string models_path = kit::corner_models();
    auto sections = spice::read_model_sections(models_path);
    check_device_sections(sections, models_path);

    // one session over every corner and section
    std::vector<Point> points;
    for (const auto& corner : corners)
        for (const auto& section : device_sections())
            points.push_back({corner.name, section, corner.vdd, corner.temp_c});

    Output output = run_ngspice(options.run_dir, "idsat.sp", session_deck(points, sections));
    std::vector<Idsat> values = read_points(output, points);

    std::map<std::string, std::map<std::string, Idsat>> table;
    for (size_t i = 0; i < points.size(); ++i)
        table[points[i].label][points[i].section] = values[i];
    std::map<std::string, Idsat> own;
    for (const auto& corner : corners)
        own[corner.name] = table[corner.name][corner.section];

    // verdicts
    std::map<std::string, Verdict> verdicts;
    for (const auto& corner : corners) {
        Verdict verdict = judge_pairing(corner.word, corner.section, table[corner.name]);
        if (verdict.confirmed) {
            const Family* family = nullptr;
            for (const auto& candidate : families)
                if (candidate.slow == corner.name || candidate.typ == corner.name || candidate.fast == corner.name)
                    family = &candidate;
            if (!family)
                verdict = {false, "no supply family"};
            else {
                Verdict order = judge_order(*family, own);
                if (!order.confirmed)
                    verdict = {false, "order: " + order.reason};
            }
        }
        verdicts[corner.name] = verdict;
    }

    // tables
    std::string run = run_name();
    std::string pairing = "# run " + run + "\n";
    pairing += "corner,process,section,idsat_n_uA_per_um,idsat_p_uA_per_um,ratio_n,ratio_p,verdict,reason,"
               "library_name_at,nom_voltage_at,nom_temperature_at,operating_voltage_at,"
               "operating_temperature_at,section_at\n";
    std::string idsat = "# run " + run + "\n";
    idsat += "corner,section,device,vdd_V,temperature_C,idsat_uA_per_um\n";
    for (const auto& corner : corners) {
        const Idsat& paired = table[corner.name][corner.section];
        const Idsat& typical_value = table[corner.name]["mos_tt"];
        const Verdict& verdict = verdicts[corner.name];
        pairing += fmt::format("{},{},{},{:.6f},{:.6f},{:.6f},{:.6f},{},{},{},{},{},{},{},{}\n", corner.name,
                               corner.word, corner.section, paired.nmos, paired.pmos,
                               paired.nmos / typical_value.nmos, paired.pmos / typical_value.pmos,
                               verdict.confirmed ? "confirmed" : "unconfirmed", csv_field(verdict.reason),
                               csv_field(portable(corner.library_name.where.str())),
                               csv_field(portable(corner.nom_voltage.where.str())),
                               csv_field(portable(corner.nom_temperature.where.str())),
                               csv_field(portable(corner.operating_voltage.where.str())),
                               csv_field(portable(corner.operating_temperature.where.str())),
                               csv_field(portable(sections.at(corner.section).where.str())));
        for (const auto& section : device_sections()) {
            const Idsat& value = table[corner.name][section];
            idsat += fmt::format("{},{},nmos,{},{},{:.6f}\n", corner.name, section, number(corner.vdd),
                                 number(corner.temp_c), value.nmos);
            idsat += fmt::format("{},{},pmos,{},{},{:.6f}\n", corner.name, section, number(corner.vdd),
                                 number(corner.temp_c), value.pmos);
        }
    }
    write_file(options.out_dir + "/idsat.csv", idsat);
    write_file(options.out_dir + "/pairing.csv", pairing);

    // summary
    bool every = true;
    std::cout << fmt::format("{:<18} {:<8} {:>12} {:>12}  {}\n", "corner", "section", "idsat_n", "idsat_p",
                             "verdict");
    for (const auto& corner : corners) {
        const Idsat& paired = table[corner.name][corner.section];
        const Verdict& verdict = verdicts[corner.name];
        every = every && verdict.confirmed;
        std::cout << fmt::format("{:<18} {:<8} {:>12.2f} {:>12.2f}  {}{}\n", corner.name, corner.section,
                                 paired.nmos, paired.pmos, verdict.confirmed ? "confirmed" : "unconfirmed",
                                 verdict.confirmed ? "" : ": " + verdict.reason);
    }
    std::cout << fmt::format("{} points in {:.2f} s of ngspice, run {}\n", points.size(), output.seconds, run);
    return every ? 0 : 1;
}

}  // namespace dapath::corners
