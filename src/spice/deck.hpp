// ---------------------------------------------------------------------------
// deck.hpp  deck templates filled by field name
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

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

}  // namespace dapath::spice
