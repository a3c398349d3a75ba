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
// The SVG of one method's histogram, beside the report in plots/
std::string plot_name(const std::string& stem, const std::string& slug);

HistogramFiles histogram_files(const StudyResult& result, const std::string& stem, const std::string& generator);

// An XML comment of the text, which may hold no "--" and may not end in "-". Throws Error otherwise.
std::string xml_comment(const std::string& text);

// Writes the files into folder, runs gnuplot there and puts svg_generator, as an XML comment, at
// the top of every SVG. Throws Error when gnuplot is missing or fails, or a plot is not written.
std::vector<std::filesystem::path> draw_histograms(const StudyResult& result, const std::filesystem::path& folder,
                                                   const std::string& stem, const std::string& generator,
                                                   const std::string& svg_generator);

}  // namespace uxtri
