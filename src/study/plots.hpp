#pragma once

#include <filesystem>
#include <string>
#include <vector>

#include "study/study.hpp"

namespace uxtri {

// The data file and gnuplot script of the methods' histograms, one block and one SVG per method
// and variant, each file naming its generator in its first line.
struct HistogramFiles {
    std::string data, script;
    std::vector<std::string> plots;    // SVG file names, in the order of the methods
};
HistogramFiles histogram_files(const StudyResult& result, const std::string& stem, const std::string& generator);

// Writes the files into folder, runs gnuplot there and puts the generator line at the top of
// every SVG. Throws Error when gnuplot is missing or fails, or a plot is not written.
std::vector<std::filesystem::path> draw_histograms(const StudyResult& result, const std::filesystem::path& folder,
                                                   const std::string& stem, const std::string& generator);

}  // namespace uxtri
