#pragma once

#include <iosfwd>
#include <string>
#include <vector>

namespace meas {

int run(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
