// The command line of pllmeas: pllmeas SUBCOMMAND FILE [options]. Figures go to out as
// "name = number" lines; on an error one "pllmeas: ..." line goes to err, nothing to out, and the
// return value is 2.
#pragma once

#include <ostream>
#include <string>
#include <vector>

int pllmeas_main(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);
