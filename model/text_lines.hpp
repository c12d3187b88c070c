// Words of a parameter or noise file by line, '#' comments dropped, with failures named by line
#pragma once

#include "parameters.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

namespace labon {

class TextLines {
public:
    TextLines(const std::string& text, const std::string& name) : name_(name)
    {
        std::istringstream in(text);
        std::string line;
        while (std::getline(in, line)) {
            auto hash = line.find('#');
            if (hash != std::string::npos)
                line.erase(hash);
            std::istringstream split(line);
            std::vector<std::string> words;
            std::string word;
            while (split >> word)
                words.push_back(word);
            lines_.push_back(words);
        }
    }

    [[noreturn]] void fail(std::size_t line, const std::string& what) const
    {
        throw ModelError(name_ + ": line " + std::to_string(line + 1) + ": " + what);
    }

    [[noreturn]] void fail(const std::string& what) const { throw ModelError(name_ + ": " + what); }

    double number(std::size_t line, const std::string& word) const
    {
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (word.empty() || end != word.c_str() + word.size() || !std::isfinite(value))
            fail(line, "'" + word + "' is not a number");
        return value;
    }

    const std::vector<std::vector<std::string>>& lines() const { return lines_; }
    const std::string& name() const { return name_; }

private:
    std::string name_;
    std::vector<std::vector<std::string>> lines_;
};

}  // namespace labon
