#pragma once

#include <stdexcept>
#include <string>

namespace uxtri {

// Exit codes: 1 for a failed run or check, 2 for bad input (a kit file, a cell, a header).
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message, int exit_code = 1)
        : std::runtime_error(message), code(exit_code) {}
    int code;
};

class InputError : public Error {
public:
    explicit InputError(const std::string& message) : Error(message, 2) {}
};

}  // namespace uxtri
