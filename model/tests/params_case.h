#pragma once

#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>

// parameter files for the tests, written under a scratch folder
inline std::function<std::string(const std::string&, const std::string&)> case_writer(const std::string& dir)
{
    std::system(("mkdir -p " + dir).c_str());
    return [dir](const std::string& name, const std::string& body) {
        std::ofstream(dir + "/" + name) << body;
        return dir + "/" + name;
    };
}

// block figures of a parameter file, without band lines
inline const std::string block_scalars =
    "vdda_v = 1.8\nvcore_v = 1.8\npd_high_v = 1.79\npd_low_v = 0.01\nrpd_ohm = 440\n"
    "r1_ohm = 2e4\nc1_f = 7.2e-13\nr2_ohm = 6e4\nc2_f = 2.4e-13\ndiv_delay_s = 3e-10\n"
    "div4_delay_s = 1.5e-10\nlo_on_v = 0.44\nlo_off_v = 0.46\nhi_on_v = 1.36\nhi_off_v = 1.34\n";
