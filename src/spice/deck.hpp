// ---------------------------------------------------------------------------
// deck.hpp  deck templates and instance lines
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath::spice {

// decks/NAME with every {{FIELD}} replaced by its value. A field left
// unfilled, a field the template does not hold, a stray "{{" or "}}" and a
// missing template are errors. Values are inserted as they are, never
// scanned for further fields.
std::string render_deck(const std::string& template_name,
                        const std::map<std::string, std::string>& fields);

// render_deck on template text already read
std::string fill_template(const std::string& text, const std::string& template_name,
                          const std::map<std::string, std::string>& fields);

// An instance line with VDD, the ground pin on node 0, the named nets, and
// open nodes PREFIX_PORT for the ports not named
std::string instance_line(const std::string& name, const std::string& cell, const std::vector<std::string>& ports,
                          const std::map<std::string, std::string>& nets, const std::string& open_prefix);

}  // namespace dapath::spice
