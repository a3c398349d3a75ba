#include "spice/progress.hpp"

#include <algorithm>
#include <charconv>
#include <cmath>
#include <sys/ioctl.h>
#include <unistd.h>

#include <fmt/format.h>

#include "error.hpp"

namespace uxtri {

namespace {

constexpr std::string_view marker_head = "uxtri step ";

std::string_view trim(std::string_view text) {
    const auto blank = [](char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\n'; };
    while (!text.empty() && blank(text.front())) text.remove_prefix(1);
    while (!text.empty() && blank(text.back())) text.remove_suffix(1);
    return text;
}

}  // namespace

std::string step_marker(int ordinal) { return fmt::format("{}{}", marker_head, ordinal); }

std::optional<int> parse_step_marker(std::string_view line) {
    line = trim(line);
    if (!line.starts_with(marker_head)) return std::nullopt;
    const auto digits = line.substr(marker_head.size());
    if (digits.empty() || digits.size() > 9 ||
        !std::all_of(digits.begin(), digits.end(), [](char c) { return c >= '0' && c <= '9'; }))
        return std::nullopt;
    int ordinal = 0;
    std::from_chars(digits.data(), digits.data() + digits.size(), ordinal);
    if (ordinal < 1) return std::nullopt;
    return ordinal;
}

std::vector<int> StepScanner::feed(std::string_view chunk) {
    std::vector<int> markers;
    for (const char c : chunk) {
        if (c != '\n' && c != '\r') {
            line_ += c;
            continue;
        }
        if (const auto ordinal = parse_step_marker(line_)) markers.push_back(*ordinal);
        line_.clear();
    }
    return markers;
}

std::vector<int> StepScanner::finish() {
    std::vector<int> markers;
    if (const auto ordinal = parse_step_marker(line_)) markers.push_back(*ordinal);
    line_.clear();
    return markers;
}

std::string clock_time(double seconds) {
    const long whole = std::isfinite(seconds) && seconds > 0 ? static_cast<long>(seconds) : 0;
    if (whole >= 3600) return fmt::format("{}:{:02}:{:02}", whole / 3600, whole / 60 % 60, whole % 60);
    return fmt::format("{}:{:02}", whole / 60, whole % 60);
}

std::optional<double> time_left(double elapsed, double done, double total) {
    if (!(done > 0) || !(total > 0)) return std::nullopt;
    return std::max(0.0, elapsed / done * (total - done));
}

ProgressMode progress_mode(const std::string& name, bool terminal) {
    if (name == "auto") return terminal ? ProgressMode::live : ProgressMode::lines;
    if (name == "lines") return ProgressMode::lines;
    if (name == "none") return ProgressMode::none;
    throw InputError(fmt::format("unknown progress mode '{}' (auto, lines, none)", name));
}

int terminal_width() {
    winsize size{};
    if (ioctl(STDOUT_FILENO, TIOCGWINSZ, &size) != 0) return 0;
    return size.ws_col;
}

ProgressBoard::ProgressBoard(std::ostream& out, ProgressMode mode, int width)
    : out_(out), mode_(mode), width_(width) {}

void ProgressBoard::set_mode(ProgressMode mode, int width) {
    std::lock_guard<std::mutex> lock(mutex_);
    mode_ = mode;
    width_ = width;
}

int ProgressBoard::open(const std::string& name, int total, Clock::time_point now) {
    return open(name, std::vector<double>(std::max(total, 0), 1.0), now);
}

int ProgressBoard::open(const std::string& name, const std::vector<double>& weights, Clock::time_point now,
                        const std::vector<double>& first_run) {
    std::vector<double> reached = {0};
    for (const auto* run : {&first_run, &weights})
        for (const double weight : *run) {
            if (!(weight > 0) || !std::isfinite(weight))
                throw Error(fmt::format("{}: step {} weighs {}", name, reached.size(), weight));
            reached.push_back(reached.back() + weight);
        }

    std::lock_guard<std::mutex> lock(mutex_);
    const int handle = next_++;
    if (mode_ == ProgressMode::none || reached.size() == 1) return handle;
    Session& session = sessions_[handle];
    session.name = name;
    session.total = static_cast<int>(reached.size()) - 1;
    session.reached = std::move(reached);
    session.first_run = static_cast<int>(first_run.size());
    session.start = now;
    if (mode_ == ProgressMode::live) draw(live_text(now));
    return handle;
}

void ProgressBoard::step(int handle, int ordinal, Clock::time_point now) {
    std::lock_guard<std::mutex> lock(mutex_);
    const auto found = sessions_.find(handle);
    if (found == sessions_.end()) return;
    Session& session = found->second;
    const int last = session.offset < session.first_run ? session.first_run : session.total;
    const int begun = session.offset + ordinal;
    if (ordinal < 1 || begun <= session.begun || begun > last) return;

    session.begun = begun;
    advance(session, begun - 1, now);
}

void ProgressBoard::first_run_done(int handle, Clock::time_point now) {
    std::lock_guard<std::mutex> lock(mutex_);
    const auto found = sessions_.find(handle);
    if (found == sessions_.end()) return;
    Session& session = found->second;
    if (session.offset >= session.first_run) return;

    session.offset = session.begun = session.first_run;
    advance(session, session.first_run, now);
}

void ProgressBoard::advance(Session& session, int done, Clock::time_point now) {
    session.done = done;
    const double elapsed = std::chrono::duration<double>(now - session.start).count();
    session.left = time_left(elapsed, session.reached[done], session.reached.back());
    if (mode_ == ProgressMode::lines)
        print_tenths(session, elapsed);
    else
        draw(live_text(now));
}

void ProgressBoard::close(int handle, bool finished, Clock::time_point now) {
    std::lock_guard<std::mutex> lock(mutex_);
    const auto found = sessions_.find(handle);
    if (found == sessions_.end()) return;
    Session& session = found->second;
    const double elapsed = std::chrono::duration<double>(now - session.start).count();

    if (finished) {
        session.begun = session.done = session.total;
        session.left.reset();
    }
    if (mode_ == ProgressMode::lines && finished) print_tenths(session, elapsed);
    if (mode_ == ProgressMode::live) {
        clear();
        if (finished)
            out_ << fmt::format("{}: {} steps in {}\n", session.name, session.total, clock_time(elapsed));
    }
    sessions_.erase(found);
    if (mode_ == ProgressMode::live && !sessions_.empty()) draw(live_text(now));
    out_.flush();
}

void ProgressBoard::say(const std::string& text) {
    std::lock_guard<std::mutex> lock(mutex_);
    if (mode_ != ProgressMode::live || sessions_.empty()) {
        out_ << text << std::flush;
        return;
    }
    const std::string line = live_text(Clock::now());
    clear();
    out_ << text;
    draw(line);
}

// A tenth is reached once the weight done is that share of the whole, so with 7 steps of equal
// weight the third step completes both 30% and 40%, and each gets its line.
void ProgressBoard::print_tenths(Session& session, double elapsed) {
    const double total = session.reached.back();
    while (session.tenths < 10 && session.reached[session.done] * 10 >= (session.tenths + 1) * total) {
        ++session.tenths;
        std::string left;
        if (session.left && session.done < session.total)
            left = fmt::format(", {} left", clock_time(*session.left));
        out_ << fmt::format("{}: {}% ({} of {} steps), {} elapsed{}\n", session.name, session.tenths * 10,
                            session.done, session.total, clock_time(elapsed), left);
    }
    out_.flush();
}

std::string ProgressBoard::live_text(Clock::time_point now) const {
    std::string text;
    for (const auto& [handle, session] : sessions_) {
        const double elapsed = std::chrono::duration<double>(now - session.start).count();
        const std::string left = session.left ? fmt::format(", {} left", clock_time(*session.left)) : "";
        if (sessions_.size() == 1 && session.begun == 0)
            text = fmt::format("{}: starting {} steps, {} elapsed", session.name, session.total, clock_time(elapsed));
        else if (sessions_.size() == 1)
            text = fmt::format("{}: step {} of {}, {} elapsed{}", session.name, session.begun, session.total,
                               clock_time(elapsed), left);
        else
            text += fmt::format("{}{} {}/{}{}", text.empty() ? "" : " | ", session.name, session.begun,
                                session.total, session.left ? " " + clock_time(*session.left) + " left" : "");
    }
    // A line wider than the terminal wraps, and the carriage return would then redraw only its tail.
    if (width_ > 1 && text.size() >= static_cast<std::size_t>(width_)) text.resize(width_ - 1);
    return text;
}

void ProgressBoard::draw(const std::string& text) {
    out_ << '\r' << text;
    if (text.size() < shown_) out_ << std::string(shown_ - text.size(), ' ');
    shown_ = text.size();
    out_.flush();
}

void ProgressBoard::clear() {
    if (shown_ == 0) return;
    out_ << '\r' << std::string(shown_, ' ') << '\r';
    shown_ = 0;
}

}  // namespace uxtri
