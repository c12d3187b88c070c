// Command-line options shared by labon_measure and labon_model: one input file and --name value
// pairs, each named once
#pragma once

#include <cmath>
#include <cstdlib>
#include <map>
#include <set>
#include <stdexcept>
#include <string>

namespace labon {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& known)
    {
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) != 0) {
                if (!file_.empty())
                    throw UsageError("more than one input file given: '" + word + "'");
                file_ = word;
                continue;
            }
            std::string name = word.substr(2);
            if (!known.count(name))
                throw UsageError("unknown option " + word);
            if (i + 1 >= argc)
                throw UsageError("option " + word + " needs a value");
            if (values_.count(name))
                throw UsageError("option " + word + " given twice");
            values_[name] = argv[++i];
        }
        if (file_.empty())
            throw UsageError("no input file given");
    }

    const std::string& file() const { return file_; }
    bool has(const std::string& name) const { return values_.count(name) > 0; }

    std::string text(const std::string& name) const
    {
        auto found = values_.find(name);
        if (found == values_.end())
            throw UsageError("missing option --" + name);
        return found->second;
    }

    double number(const std::string& name) const
    {
        std::string word = text(name);
        char* end = nullptr;
        double value = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
            throw UsageError("--" + name + " needs a number, got '" + word + "'");
        return value;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    int whole(const std::string& name, int low, int high) const
    {
        double value = number(name);
        if (value < low || value > high || value != std::floor(value))
            throw UsageError("--" + name + " needs a whole number from " + std::to_string(low) + " to " +
                             std::to_string(high) + ", got '" + text(name) + "'");
        return static_cast<int>(value);
    }

private:
    std::string file_;
    std::map<std::string, std::string> values_;
};

}  // namespace labon
